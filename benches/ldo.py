"""Bench ldo: the bias block and both LDO instances with their real loads (A: the DCO's rail vdco;
B: the clock path's rail vclk).

Runs at one corner (signoff sets SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR; the netlist holds every leaf cell). Three kinds of ngspice run, every block on
transistors:

1. trim: ft_bias alone on the corner's vdd, its current outputs into the diodes that take them in
   the IP (the DCO's PMOS reference diode at 1.0 V, the divider's and buffer's NMOS diodes), vref
   at each of the 8 trim codes; the code nearest 0.50 V is the trimmed code (what the register
   would hold after test). Prints vref_trim_v at that code, the untrimmed vref (code 4), the mean
   trim step and the chosen code; and, at the chosen code, pbias_mw (ft_bias's own power, the
   sourced bias currents included) and the bias currents into the diodes: iref_dco_ua (sunk),
   iref_div_ua and iref_buf_ua (sourced).
2. dc, then ac: the whole analog level, ft_top (cells/ft_top.spice), on the supply through the
   package (0.1 ohm, 1 nH to the die's vdd). Inside it ft_bias, LDO A feeding the DCO with its
   coil and the level detector, and LDO B feeding the CML divider, ft_c2c, the four TSPCs, the
   reference receiver, the detector and the output buffer. ft_top ties the vref trim code and the
   swing code to 4 with kit tie cells, so these runs are at trim code 4 whatever run 1 chose. Logic
   inputs at 0 / vdd through 1 kohm: band 32, fine 128, tail 18, no P-unit request, win 0,
   dco_en 1, div_rst 0; ref held low through 50 ohm (static: the receiver is AC-coupled and
   self-biased); clk_out into 200 fF of MIM. The dc run sweeps the supply from the corner's vdd
   down to vdd minus 60 mV (the 30 mV sine's dip, with margin) in 10 mV steps: at vdd it gives
   vout_v (A, v(xtop.vdco)), vout_b_v (B, v(xtop.vclk)), vref_v and isup_ma, the total supply
   current; each later point starts from the one before, and the node voltages at the last are
   written out. The ac run, a second deck at vdd minus 60 mV, starts its operating point from
   those node voltages (.nodeset on every node), must land on the sweep's state (vout_ac_a_v,
   vout_ac_b_v), and gives PSRR of A and B at 1, 10 and 100 MHz as
   20 log10(|ripple at the die's vdd| / |ripple at the LDO output|); psrr_db is the worst of
   the six, ac_peak_a_db and ac_peak_b_db the highest supply-to-output gain from 100 kHz to
   1 GHz. (An AC analysis finds its own operating point afresh: started cold at vdd minus 60 mV
   it fails at slow, where gmin and source stepping fail and the transient start runs on with
   the oscillator enabled, while the same state is reached by stepping down from vdd.) The
   oscillator and the clock path sit at their operating point in these runs, not
   switching: the loads are their DC currents and small-signal impedances (the DCO at its
   balanced point, not oscillating), not the switching currents of a running chip.
3. vsw: ft_bias alone on the corner's vdd at the chosen trim code, the swing references at each of
   the 8 swing codes, loaded by a stand-in for the level detector's reference inputs (ft_peakdet
   takes each reference through a 5 + 5 Mohm rhigh divider from its enabled rail, vdco): vsw_hi_v
   and vsw_lo_v at code 4, and vsw_err_pct, the worst deviation of all 16 levels from 1.06 x Vt
   and 0.94 x Vt (Vt = 0.30 + 0.05 x code volts), signed, in percent. The same sweep with gate
   loads only (the load that ft_bias's interface allows) gives vsw_open_err_pct.

Not run here: the LDOs under a supply ripple in the time domain with the oscillator running
(the LDO-with-DCO deck).

stdout holds only "name = number" figure lines, the last of them ldo_cpu_s (the CPU time of all
the bench's ngspice runs); ngspice output goes to files in SIGNOFF_DIR. Every run goes through the
project's runner (ftpll/runner.py). Exits non-zero when a simulation or a measurement fails.
"""
import math
import os
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ftpll.runner import RunError, run_deck  # noqa: E402

VREF_TARGET = 0.50
VSW_HI, VSW_LO = 1.06, 0.94      # window references as multiples of the swing target Vt
FREQS = ((1e6, "1mhz"), (10e6, "10mhz"), (100e6, "100mhz"))
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    """A simulation or a measurement that failed."""


def parse_measures(text, names):
    """Return {name: float} for each 'name = number' line that ngspice printed for `names`.

    ngspice prints a measure as 'name  =  1.234e-01' (meas) or 'name = 1.234e-01' (print).
    A name that is missing, printed twice with different values, or not followed by a number
    raises BenchError: a failed measure is never read as zero.
    """
    found = {}
    for name in names:
        pat = re.compile(r"^\s*" + re.escape(name) + r"\s*=\s*(" + NUMBER + r")(?:\s|$)",
                         re.MULTILINE | re.IGNORECASE)
        values = [float(m.group(1)) for m in pat.finditer(text)]
        if not values:
            raise BenchError(f"measure {name} missing from the ngspice log")
        if any(v != values[0] for v in values[1:]):
            raise BenchError(f"measure {name} printed with different values: {values}")
        if not math.isfinite(values[0]):
            raise BenchError(f"measure {name} is not a finite number")
        found[name] = values[0]
    return found


def pick_trim(vrefs, target=VREF_TARGET):
    """Trim code whose vref is nearest the target; vrefs[code] for codes 0..7.

    Returns (code, vref at that code, mean step per code in volts). The step must be positive
    (a higher code gives a higher vref): a reversed or flat trim raises BenchError.
    """
    if len(vrefs) != 8:
        raise BenchError(f"expected 8 trim codes, got {len(vrefs)}")
    step = (vrefs[7] - vrefs[0]) / 7.0
    if not step > 0:
        raise BenchError(f"trim does not raise vref with the code (step {step:.4g} V)")
    code = min(range(8), key=lambda c: abs(vrefs[c] - target))
    return code, vrefs[code], step


def swing_target(code):
    """Programmed differential peak swing target Vt = 0.30 + 0.05 x code volts, code 0..7."""
    if code not in range(8):
        raise BenchError(f"swing code {code} outside 0..7")
    return 0.30 + 0.05 * code


def vsw_worst(his, los):
    """Worst deviation of the window references from VSW_HI x Vt and VSW_LO x Vt.

    his[code], los[code] are vsw_hi and vsw_lo in volts for codes 0..7. Returns (label, percent):
    the level whose relative error 100 x (v / (k Vt) - 1) has the largest magnitude, with its
    sign (label 'hi3' is vsw_hi at code 3). Fewer than 8 codes, or a level that is not a
    positive finite number, raises BenchError.
    """
    if len(his) != 8 or len(los) != 8:
        raise BenchError(f"expected 8 swing codes, got {len(his)} and {len(los)}")
    errors = {}
    for code in range(8):
        vt = swing_target(code)
        for tag, k, v in (("hi", VSW_HI, his[code]), ("lo", VSW_LO, los[code])):
            if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
                raise BenchError(f"vsw_{tag} at code {code} is not a positive number: {v!r}")
            errors[f"{tag}{code}"] = 100.0 * (v / (k * vt) - 1.0)
    label = max(errors, key=lambda n: abs(errors[n]))
    return label, errors[label]


def psrr_db(vin_mag, vout_mag):
    """20 log10(|vin ripple| / |vout ripple|); both magnitudes must be positive."""
    if not (vin_mag > 0 and vout_mag > 0):
        raise BenchError(f"PSRR needs positive ripple magnitudes, got {vin_mag}, {vout_mag}")
    return 20.0 * math.log10(vin_mag / vout_mag)


def worst(figures):
    """The lowest (worst) PSRR of a {name: dB} dict, with its name."""
    if not figures:
        raise BenchError("no PSRR figures to pick from")
    name = min(figures, key=lambda k: figures[k])
    return name, figures[name]


def run(deck_text, name, workdir):
    """Write and run one deck in batch mode through the project's runner; return its log text and
    CPU seconds. A failed run raises BenchError with the runner's reason."""
    deck = Path(workdir) / (name + ".sp")
    deck.write_text(deck_text)
    try:
        _, text, cpu = run_deck(deck, cwd=workdir)
    except RunError as error:
        raise BenchError(f"ngspice run {name}: {error}") from None
    return text, cpu


def cpu_seconds():
    """CPU seconds of every ngspice run of this bench so far, failed ones included."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def head(header, netlist):
    return (f".include {header}\n.include {netlist}\n.options method=trap\n")


# ft_bias's current outputs into the diodes that take them in the IP: the DCO's PMOS reference
# diode at vdco (iref_dco) and the divider's and buffer's NMOS diodes (iref_div, iref_buf), each
# through a 0 V current sense
BIAS_LOADS = ["Vdco vdco 0 1.0",
              "Vmdco idco idcod 0", "Vmdiv idiv idivd 0", "Vmbuf ibuf ibufd 0",
              "XPd idcod idcod vdco vdco sg13_lv_pmos w=20u l=0.5u ng=2",
              "XNdiv idivd idivd 0 0 sg13_lv_nmos w=10u l=0.5u ng=2",
              "XNbuf ibufd ibufd 0 0 sg13_lv_nmos w=10u l=0.5u ng=2"]


def trim_deck(header, netlist, vdd):
    lines = [f"* ldo bench: vref at each trim code (ft_bias on vdd = {vdd} V)",
             head(header, netlist),
             f"Vdd vdd 0 {vdd}",
             # logic levels through a 1 kohm source resistance, as a logic output would drive them
             f"Ven ena 0 {vdd}", "Rena ena en 1k",
             "Vt2 t2a 0 0", "Rt2 t2a t2 1k", "Vt1 t1a 0 0", "Rt1 t1a t1 1k",
             "Vt0 t0a 0 0", "Rt0 t0a t0 1k",
             f"Vs2 s2a 0 {vdd}", "Rs2 s2a s2 1k", "Vs1 s1a 0 0", "Rs1 s1a s1 1k",
             "Vs0 s0a 0 0", "Rs0 s0a s0 1k",
             *BIAS_LOADS,
             "XB en vref t2 t1 t0 idco idiv ibuf vhi vlo s2 s1 s0 vdd 0 ft_bias",
             ".control"]
    for code in range(8):
        bits = [(code >> b) & 1 for b in range(3)]
        for b in range(3):
            lines.append(f"alter Vt{b} dc = {vdd if bits[b] else 0}")
        lines += ["op", f"print v(vref)", f"let vr{code} = v(vref)",
                  f"echo trimvref{code} = $&vr{code}",
                  # ft_bias's own power (the sourced bias currents come from vdd through it)
                  f"let pb{code} = {vdd}*(-i(Vdd))*1e3", f"echo pbias{code} = $&pb{code}",
                  f"let id{code} = -i(Vmdco)", f"echo idco{code} = $&id{code}",
                  f"let iv{code} = i(Vmdiv)", f"echo idiv{code} = $&iv{code}",
                  f"let ib{code} = i(Vmbuf)", f"echo ibuf{code} = $&ib{code}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


DETECTOR_LOAD = [
    "* stand-in for ft_peakdet's reference inputs (enabled): a 5 + 5 Mohm rhigh divider from",
    "* its rail (vdco) to each reference, as in that cell",
    "XRh1 vdco gh 0 rhigh w=0.5u l=300u b=4", "XRh2 gh vhi 0 rhigh w=0.5u l=300u b=4",
    "XRl1 vdco gl 0 rhigh w=0.5u l=300u b=4", "XRl2 gl vlo 0 rhigh w=0.5u l=300u b=4"]


def vsw_deck(header, netlist, vdd, code, loaded):
    """ft_bias alone at trim code `code`: vsw_hi and vsw_lo at each swing code 0..7.

    loaded: the references drive the level detector's input dividers (DETECTOR_LOAD); otherwise
    gate loads only.
    """
    bits = [(code >> b) & 1 for b in range(3)]
    lines = [f"* ldo bench: swing references at each swing code (ft_bias on vdd = {vdd} V)",
             head(header, netlist),
             f"Vdd vdd 0 {vdd}",
             f"Ven ena 0 {vdd}", "Rena ena en 1k",
             *[f"Vt{b} t{b}a 0 {vdd if bits[b] else 0}\nRt{b} t{b}a t{b} 1k" for b in range(3)],
             "Vs2 s2a 0 0", "Rs2 s2a s2 1k", "Vs1 s1a 0 0", "Rs1 s1a s1 1k",
             "Vs0 s0a 0 0", "Rs0 s0a s0 1k",
             *BIAS_LOADS,
             *(DETECTOR_LOAD if loaded else ["* gate loads only on vsw_hi and vsw_lo"]),
             "XB en vref t2 t1 t0 idco idiv ibuf vhi vlo s2 s1 s0 vdd 0 ft_bias",
             ".control"]
    for sw in range(8):
        for b in range(3):
            lines.append(f"alter Vs{b} dc = {vdd if (sw >> b) & 1 else 0}")
        lines += ["op", f"let vh{sw} = v(vhi)", f"let vl{sw} = v(vlo)",
                  f"echo vswhi{sw} = $&vh{sw}", f"echo vswlo{sw} = $&vl{sw}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ft_top's logic inputs as the bench drives them (0 / vdd through 1 kohm): band 32, fine 128,
# tail 18, no P-unit request, win 0 (vsw_lo), DCO enabled, dividers running.
TOP_INPUTS = {"b5": 1, "b4": 0, "b3": 0, "b2": 0, "b1": 0, "b0": 0,
              "f7": 1, "f6": 0, "f5": 0, "f4": 0, "f3": 0, "f2": 0, "f1": 0, "f0": 0,
              "ppreq": 0, "pnreq": 0, "t4": 1, "t3": 0, "t2": 0, "t1": 1, "t0": 0,
              "win": 0, "dco_en": 1, "div_rst": 0}
TOP_CELL = Path(__file__).resolve().parent.parent / "cells" / "ft_top.spice"


# Shunts from every node to ground (ngspice's rshunt) tried in turn until the whole chip's operating
# point converges and is the bias block's own: 100 Gohm may fail, and where gmin and source stepping
# fail ngspice falls back on a transient start, which can stop before vref's RC filters (ft_bias's
# and each LDO's, microseconds) have settled and return that as the operating point (seen at fast
# with vref 6% below ft_bias's own while R3 sat 24 mV above vref, so no DC state), so the weakest
# shunt whose vref agrees with ft_bias alone is taken.
RSHUNTS = (1e11, 1e10, 3e9)
VREF_AGREE = 0.01      # the whole chip's vref within 1% of ft_bias alone at the same trim code
# how ngspice says that the operating point failed (the runner's reason quotes these lines)
OP_FAILED = re.compile(r"operating point could not|op failed|timestep too small", re.IGNORECASE)


def op_agrees(vref_chip, vref_alone, tol=VREF_AGREE):
    """True when the whole chip's vref is ft_bias's own within tol (relative): vref drives only
    gates, so an operating point that pulls it further is not a DC state (a transient start
    stopped before vref's filters settled)."""
    if not (math.isfinite(vref_chip) and math.isfinite(vref_alone) and vref_alone > 0):
        raise BenchError(f"vref not usable: {vref_chip} against {vref_alone}")
    return abs(vref_chip / vref_alone - 1) <= tol


AC_DIP = 0.06          # the AC run's supply: the corner's vdd less the 30 mV sine's dip, with margin
SWEEP_STEP = 0.01      # the DC run steps the supply down to the AC run's level in 10 mV steps
STATE_AGREE = 1e-3     # volts: the AC run's operating point against the DC run's at the same supply
NODESETS = "ldo_nodes.txt"     # node voltages at the sweep's end, as ngspice's wrnodev writes them
NODESET_INC = "ldo_nodeset.inc"


def top_circuit(header, netlist, vsup, top, rshunt):
    """The netlist part of the whole-chip decks: ft_top on the packaged supply at vsup volts."""
    lines = [f".include {header}", f".include {netlist}", f".include {top}",
             f"* rshunt: {rshunt:g} ohm from each node to ground, the weakest of RSHUNTS with which the",
             "* whole chip's operating point converges at this corner",
             f".options method=trap rshunt={rshunt:g}",
             f"Vsup sup 0 dc {vsup} ac 1",
             "* package and bench source: 0.1 ohm and 1 nH to the die's vdd",
             "Rpkg sup sl 0.1", "Lpkg sl vdd 1n",
             "* logic inputs from the logic's levels (0 / vdd) through 1 kohm"]
    for name, bit in TOP_INPUTS.items():
        lines += [f"V{name} {name}_s 0 {vsup if bit else 0}", f"R{name} {name}_s {name} 1k"]
    lines += [
        "* reference input held low through 50 ohm (the link partner's idle level; the receiver's",
        "* input is AC-coupled and self-biased, and with the input at mid-supply the whole chip's",
        "* operating point failed at slow)",
        "Vref refs 0 0", "Rref refs ref 50",
        "* the forwarded clock's pad load: 200 fF of MIM",
        "XCload clk_out 0 cap_cmim w=11.5u l=11.5u",
        "Xtop ref clk_out ref_clk div_clk early swing_hi win b5 b4 b3 b2 b1 b0 f7 f6 f5 f4 f3 f2 "
        "f1 f0",
        "+ ppreq pnreq t4 t3 t2 t1 t0 dco_en div_rst ta tb vdd 0 ft_top"]
    return lines


def ac_supply(vdd):
    """The AC run's supply level and the DC sweep's point count from vdd down to it."""
    ac_dc = round(vdd - AC_DIP, 4)
    return ac_dc, int(round(AC_DIP / SWEEP_STEP)) + 1


def dc_deck(header, netlist, vdd, top=TOP_CELL, rshunt=RSHUNTS[0]):
    """ft_top (every analog block, both LDOs with their real loads) on the packaged supply: DC.

    The supply is swept from the corner's vdd down to the AC run's level: the sweep's first point
    is the whole chip's operating point at vdd (the LDO outputs, vref, the total supply current),
    and each later point starts from the one before, so the state at the AC run's level is the
    one continued from vdd. Its node voltages are written to NODESETS for the AC run.
    """
    ac_dc, points = ac_supply(vdd)
    last = points - 1
    lines = [f"* ldo bench: ft_top with LDO A (vdco) and B (vclk) on their real loads, "
             f"vdd = {vdd} V stepped down to {ac_dc} V",
             *top_circuit(header, netlist, vdd, top, rshunt),
             ".control",
             f"dc Vsup {vdd} {ac_dc} {-SWEEP_STEP:g}",
             "let nsw = length(v(sup))", "echo nsweep = $&nsw",
             "let vouta = v(xtop.vdco)[0]", "let voutb = v(xtop.vclk)[0]",
             "let vrefv = v(xtop.vref)[0]", "let isup = -i(Vsup)[0]*1e3",
             "echo vouta = $&vouta", "echo voutb = $&voutb", "echo vrefv = $&vrefv",
             "echo isup = $&isup",
             f"let vsend = v(sup)[{last}]", "echo vsup_end = $&vsend",
             f"let vaend = v(xtop.vdco)[{last}]", "echo vouta_end = $&vaend",
             f"let vbend = v(xtop.vclk)[{last}]", "echo voutb_end = $&vbend",
             f"let vrend = v(xtop.vref)[{last}]", "echo vref_end = $&vrend",
             f"wrnodev {NODESETS}",
             ".endc", ".end", ""]
    return "\n".join(lines)


def nodesets(text):
    """ngspice's wrnodev file (".ic v(node) = value" lines) as .nodeset lines for the AC deck.

    Comment lines are skipped; any other line that is not such a statement with a finite value,
    or a file with no node at all, raises BenchError.
    """
    pat = re.compile(r"^\.ic\s+v\(([^()\s]+)\)\s*=\s*(" + NUMBER + r")\s*$", re.IGNORECASE)
    out = []
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        m = pat.match(line.strip())
        if not m or not math.isfinite(float(m.group(2))):
            raise BenchError(f"node voltage line not understood: {line.strip()!r}")
        out.append(f".nodeset v({m.group(1)})={m.group(2)}")
    if not out:
        raise BenchError("no node voltages in the DC run's nodeset file")
    return "\n".join(out) + "\n"


def ac_deck(header, netlist, vdd, top=TOP_CELL, rshunt=RSHUNTS[0], nodeset=NODESET_INC):
    """ft_top on the packaged supply at vdd minus AC_DIP: its operating point, from the DC run's
    nodesets (every node at the sweep's end), then the ripple at vdco and vclk for 1 V of
    ripple at the die's vdd node.
    """
    ac_dc, _ = ac_supply(vdd)
    lines = [f"* ldo bench: ft_top with LDO A (vdco) and B (vclk) on their real loads, AC at "
             f"{ac_dc} V",
             *top_circuit(header, netlist, ac_dc, top, rshunt),
             "* every node's starting value from the DC run's sweep at this supply: a bench aid",
             "* only, checked against that run (a cold start at this supply fails at slow)",
             f".include {nodeset}",
             ".control",
             "op",
             "let vaop = v(xtop.vdco)", "let vbop = v(xtop.vclk)", "let vrop = v(xtop.vref)",
             "echo vouta_op = $&vaop", "echo voutb_op = $&vbop", "echo vref_op = $&vrop",
             "ac dec 20 100k 1g"]
    for f, tag in FREQS:
        lines += [f"meas ac vin_{tag} find vm(vdd) at={f:g}"]
        for inst, node in (("a", "xtop.vdco"), ("b", "xtop.vclk")):
            lines += [f"meas ac vout_{inst}_{tag} find vm({node}) at={f:g}"]
    lines += ["meas ac peak_a max vdb(xtop.vdco)", "meas ac peak_b max vdb(xtop.vclk)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def same_state(dc_end, ac_op, tol=STATE_AGREE):
    """True when the AC run's operating point is the DC sweep's end state: each of vdco, vclk and
    vref (dicts keyed 'a', 'b', 'ref', volts) within tol volts."""
    for key in ("a", "b", "ref"):
        for v in (dc_end[key], ac_op[key]):
            if not (isinstance(v, (int, float)) and math.isfinite(v)):
                raise BenchError(f"operating point {key} not usable: {v!r}")
    return all(abs(dc_end[k] - ac_op[k]) <= tol for k in ("a", "b", "ref"))


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = os.environ.get("SIGNOFF_DIR", ".")
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as e:
        print(f"ldo bench: environment not usable: {e}", file=sys.stderr)
        return 2
    os.makedirs(workdir, exist_ok=True)
    try:
        log, _ = run(trim_deck(header, netlist, vdd), "ldo_trim", workdir)
        trim = parse_measures(log, [f"{q}{c}" for q in ("trimvref", "pbias", "idco", "idiv",
                                                         "ibuf") for c in range(8)])
        vrefs = [trim[f"trimvref{c}"] for c in range(8)]
        code, vref_trim, step = pick_trim(vrefs)

        dc_names = ["nsweep", "vouta", "voutb", "vrefv", "isup", "vsup_end", "vouta_end",
                    "voutb_end", "vref_end"]
        ac_names = ["vouta_op", "voutb_op", "vref_op", "peak_a", "peak_b"]
        for _, tag in FREQS:
            ac_names += [f"vin_{tag}"] + [f"vout_{i}_{tag}" for i in "ab"]
        ac_dc, points = ac_supply(vdd)
        refused = []
        for rshunt in RSHUNTS:
            stale = Path(workdir) / NODESETS       # a file from an earlier run must not serve
            if stale.is_file():
                stale.unlink()
            try:
                log, _ = run(dc_deck(header, netlist, vdd, rshunt=rshunt), "ldo_dc", workdir)
            except BenchError as error:
                if not OP_FAILED.search(str(error)):
                    raise
                refused.append(f"{rshunt:g} ohm: no operating point")
                continue
            m = parse_measures(log, dc_names)
            if op_agrees(m["vrefv"], vrefs[4]):
                break
            refused.append(f"{rshunt:g} ohm: vref {m['vrefv']:.4f} V against ft_bias's {vrefs[4]:.4f} V")
        else:
            raise BenchError("no shunt gave the whole chip's operating point: " + "; ".join(refused))
        for note in refused:
            print(f"ldo bench: shunt refused, {note}", file=sys.stderr)
        if int(m["nsweep"]) != points or abs(m["vsup_end"] - ac_dc) > 1e-6:
            raise BenchError(f"the DC sweep ended at {m['vsup_end']} V after {m['nsweep']} points, "
                             f"not at {ac_dc} V after {points}")
        (Path(workdir) / NODESET_INC).write_text(nodesets((Path(workdir) / NODESETS).read_text()))
        log, _ = run(ac_deck(header, netlist, vdd, rshunt=rshunt), "ldo_ac", workdir)
        m.update(parse_measures(log, ac_names))
        dc_end = {"a": m["vouta_end"], "b": m["voutb_end"], "ref": m["vref_end"]}
        ac_op = {"a": m["vouta_op"], "b": m["voutb_op"], "ref": m["vref_op"]}
        if not same_state(dc_end, ac_op):
            raise BenchError(f"the AC run's operating point {ac_op} is not the DC sweep's "
                             f"{dc_end} at {ac_dc} V")
        psrr = {}
        for _, tag in FREQS:
            for i in "ab":
                psrr[f"psrr_{i}_{tag}_db"] = psrr_db(m[f"vin_{tag}"], m[f"vout_{i}_{tag}"])
        _, worst_db = worst(psrr)

        vsw = {}
        for loaded, name in ((True, "ldo_vsw"), (False, "ldo_vsw_open")):
            log, _ = run(vsw_deck(header, netlist, vdd, code, loaded), name, workdir)
            sw = parse_measures(log, [f"vsw{tag}{c}" for tag in ("hi", "lo") for c in range(8)])
            his = [sw[f"vswhi{c}"] for c in range(8)]
            los = [sw[f"vswlo{c}"] for c in range(8)]
            vsw[loaded] = (his, los, vsw_worst(his, los)[1])
    except (BenchError, OSError) as e:
        print(f"ldo bench failed: {e}", file=sys.stderr)
        return 1

    out = [("vout_v", m["vouta"]), ("vout_b_v", m["voutb"]), ("psrr_db", worst_db)]
    out.append(("rshunt_gohm", rshunt / 1e9))
    out += [("vout_ac_a_v", m["vouta_op"]), ("vout_ac_b_v", m["voutb_op"])]
    out += [(k, psrr[k]) for k in sorted(psrr)]
    out += [("vref_v", m["vrefv"]), ("isup_ma", m["isup"]),
            ("ac_peak_a_db", m["peak_a"]), ("ac_peak_b_db", m["peak_b"]),
            ("vref_trim_v", vref_trim), ("vref_untrim_v", vrefs[4]),
            ("vref_step_mv", step * 1e3), ("vref_trim_code", code),
            ("pbias_mw", trim[f"pbias{code}"]),
            ("iref_dco_ua", trim[f"idco{code}"] * 1e6), ("iref_div_ua", trim[f"idiv{code}"] * 1e6),
            ("iref_buf_ua", trim[f"ibuf{code}"] * 1e6),
            ("vsw_hi_v", vsw[True][0][4]), ("vsw_lo_v", vsw[True][1][4]),
            ("vsw_err_pct", vsw[True][2]), ("vsw_open_err_pct", vsw[False][2]),
            ("ldo_cpu_s", cpu_seconds())]
    for name, value in out:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
