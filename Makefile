# Funnel-Tank: build, hand runs, tests and sign-off.
#   make setup      installs what the project uses (same as .ci/run's first half)
#   make loop       the main job: the closed loop on transistors at typical, with its lock plot
#   make verilate   the logic for ngspice with the product's registers; verilate-loop and
#                   verilate-lock the same with the loop bench's two runs' registers (logic.mk)
#   make pn-plot    the model bench at typical, then the phase noise by source (doc/phase_noise_typ.png)
#   make test       the project's tests (what .ci/run calls), then signoff run, then the pending list
#   make spice      start-up file and corner headers for hand runs of a deck (build/spice/)
#   make crossings  each block bench once at the specification's crossings (build/crossings/)
#   make layout     the drawn DCO core (build/gds/ft_dco.gds); layout-png its picture (doc/layout_dco.png)
#   make extract    its extraction, folded into multi-finger devices: the netlist every deck simulates
#   make tuning-plot  the DCO's tuning curves on that extraction at typical (doc/tuning_typ.png)
#   make bank-tables  every band of that extraction at typ, slow and fast (the logic bench's plant
#                   for its band walks across the bank's carries, tests/cases/)
PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
PY ?= python3

.PHONY: setup tools spice loop pn-plot test unit signoff pending crossings clean layout layout-png extract \
        tuning-plot bank-tables

include logic.mk

# ---- set-up: Python packages, and a check that the image's EDA tools are there ----
setup: tools
	$(PY) -m pip install -q -r requirements.txt

tools:
	@for t in ngspice verilator iverilog signoff klayout magic netgen; do \
	  command -v $$t >/dev/null || { echo "missing tool: $$t" >&2; exit 1; }; done
	@test -d $(KIT) || { echo "missing kit: $(KIT)" >&2; exit 1; }

# ---- tests: unit tests of the measurement code and model, then the sign-off, then what is open ----
# the pending list is printed whatever the sign-off's verdict; the verdict is the exit status
test: unit verilate verilate-loop verilate-lock extract
	@status=0; signoff run signoff/dco_core.toml || status=$$?; \
	  signoff run signoff/funnel_tank.toml || status=$$?; \
	  echo "---- signoff/pending: open items ----"; cat signoff/pending; exit $$status

unit:
	$(PY) -m pytest -q tests

signoff: verilate verilate-loop verilate-lock extract
	signoff run signoff/dco_core.toml
	signoff run signoff/funnel_tank.toml

pending:
	@echo "---- signoff/pending: open items ----"
	@cat signoff/pending

# ---- the main job: the closed loop at typical, with its lock plot ----
loop: verilate verilate-loop verilate-lock extract
	signoff sim signoff/funnel_tank.toml loop --corner typ
	$(PY) benches/plot_lock.py build/signoff/funnel_tank.sim.loop/spec/loop/typ doc/lock_typ.png

# ---- the phase noise by source at typical: the model bench's block runs, then the model's plot ----
# (the plot is drawn from the block runs' parameters even when a row of the sim is missed; it fails
# by itself when the runs left no params.json)
pn-plot: extract
	-signoff sim signoff/funnel_tank.toml model --corner typ
	$(PY) benches/plot_pn.py build/signoff/funnel_tank.sim.model/spec/model/typ doc/phase_noise_typ.png

# ---- the drawn DCO core: its GDS from the kit's PCells and standard cells (build/, not committed),
# ---- checked by signoff run signoff/dco_core.toml (DRC, LVS, its row)
KLAYOUT_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout:
	mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_KIT) klayout -zz -r layout/ft_dco.py

# Magic's extraction (signoff extract: it also matches it to the schematic), then the fingers
# folded (layout/fold_fingers.py says why): build/extracted/ft_dco_folded.spice, the `extracted`
# netlist of both configurations
extract: layout
	signoff extract -D folded= signoff/dco_core.toml ft_dco
	$(PY) layout/fold_fingers.py build/extracted/ft_dco.spice build/extracted/ft_dco_folded.spice

# ---- the DCO's tuning curves on its extracted layout: doc/tuning_typ.png is generated here, by the
# ---- dco bench's hand run at typ on build/extracted/ft_dco_folded.spice with every band at fine 0
# ---- and 255 (benches/dco.py typ --all-bands --extracted), drawn by benches/plot_tuning.py
tuning-plot: spice extract
	$(PY) benches/dco.py typ --all-bands --extracted
	$(PY) benches/plot_tuning.py build/dco/run_typ_extracted/all_bands.txt doc/tuning_typ.png

# ---- the extracted DCO's every band at fine 0 and 255 at typ, slow and fast, the plant of the logic
# ---- bench's band walks across the bank's carries: tests/cases/dco_bands_CORNER.txt are generated
# ---- here by the dco bench's hand run with --all-bands (about 12 CPU-minutes a corner; make -j3)
BANK_TABLES := $(foreach c,typ slow fast,tests/cases/dco_bands_$(c).txt)
bank-tables: $(BANK_TABLES)

tests/cases/dco_bands_%.txt: spice extract
	mkdir -p build/dco
	$(PY) benches/dco.py $* --all-bands --extracted > build/dco/bank_$*.txt
	{ echo "# generated by make bank-tables (benches/dco.py $* --all-bands --extracted); not edited"; \
	  cat build/dco/run_$*_extracted/all_bands.txt; } > $@

layout-png: layout
	KLAYOUT_PATH=$(KLAYOUT_KIT) klayout -zz -r layout/plot_layout.py -rd gds=build/gds/ft_dco.gds -rd png=doc/layout_dco.png

# Hand runs: SPICE_USERINIT_DIR=$(CURDIR)/build/spice ngspice -b DECK, with the deck including
# build/spice/typ.spice (or slow, fast): the same model sections and parameters as the limits file.
spice: build/spice/.spiceinit build/spice/typ.spice build/spice/slow.spice build/spice/fast.spice

build/spice/.spiceinit:
	mkdir -p $(@D)
	printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n' > $@
	for f in $(KIT)/osdi/*.osdi; do echo "osdi $$f" >> $@; done

build/spice/%.spice: benches/corner_header.sh signoff/funnel_tank.limits.toml
	mkdir -p $(@D)
	bash benches/corner_header.sh $* > $@

# ---- crossings: the block benches once each, outside CI, where the ranges cross ----
#   cold    ss, -40 C, vdd 1.14 V, vreg 0.95 V, slow's passives
#   hot     ff, 125 C, vdd 1.14 V, vreg 0.95 V, fast's passives
#   ss_bcs  slow's transistors, supply and temperature with the fast passives
#   ff_wcs  fast's transistors, supply and temperature with the slow passives
# Hand runs (benches/handrun.py: each bench as signoff runs it, with a header of
# benches/corner_header.sh), one at a time, each bench's nominal sample, no time limit: the ldo
# bench's whole-chip operating point takes longer than its minutes at cold. Every run is made;
# each one's output is in build/crossings/CROSSING_BENCH.txt, and the runs that failed are listed
# at the end and fail the target. The figures go into the datasheet's Crossings table by hand.
CROSSINGS := cold hot ss_bcs ff_wcs
CROSS_BENCHES := div bbpd buffer ldo

crossings: build/spice/.spiceinit $(CROSSINGS:%=build/spice/%.spice)
	@mkdir -p build/crossings; failed=; \
	for b in $(CROSS_BENCHES); do \
	  for c in $(CROSSINGS); do \
	    echo "---- $$c $$b"; \
	    if $(PY) benches/handrun.py $$b build/spice/$$c.spice build/crossings/$${c}_$$b \
	        > build/crossings/$${c}_$$b.txt 2>&1; \
	    then cat build/crossings/$${c}_$$b.txt; \
	    else cat build/crossings/$${c}_$$b.txt; failed="$$failed $${c}_$$b"; fi; \
	  done; \
	done; \
	if [ -n "$$failed" ]; then echo "crossings failed:$$failed"; exit 1; fi

clean:
	rm -rf build
