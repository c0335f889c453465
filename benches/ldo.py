"""Bench ldo: the bias block and both LDO instances (A: DCO rail vdco, B: clock rail vclk).

Runs at one corner (signoff sets SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR). Four ngspice runs, every block on transistors (ft_bias alone in runs 1 and 4, ft_bias
with the two ft_ldo instances in runs 2 and 3):

1. trim: ft_bias alone on the corner's vdd, vref at each of the 8 trim codes; the code nearest
   0.50 V is the trimmed code (what the register would hold after test). Prints the untrimmed
   vref (code 4), the mean trim step and the chosen code.
2. dc + ac: ft_bias (trimmed) and LDO A and B fed from the supply through the package (0.1 ohm,
   1 nH). DC at the corner's vdd: vout_v (A), vout_b_v, vref_v, pbias_mw, pldo_mw (quiescent of
   both). AC at the corner's vdd minus 60 mV (the 30 mV sine's dip, with margin): PSRR of each
   instance at 1, 10 and 100 MHz as 20 log10(|vin ripple| / |vout ripple|), vin taken at the
   LDOs' supply pin; psrr_db is the worst of the six.
3. tran: the 30 mV sine at 10 MHz on the corner's vdd, 1 us; ripple_a_mv and ripple_b_mv are the
   peak-to-peak ripple of vdco and vclk over the last 0.5 us.
4. vsw: ft_bias alone on the corner's vdd at the chosen trim code, the swing references at each of
   the 8 swing codes, loaded by a stand-in for the level detector's reference inputs (ft_peakdet
   takes each reference through a 1 + 1 Mohm rhigh divider from its enabled rail, vdco): vsw_hi_v
   and vsw_lo_v at code 4, and vsw_err_pct, the worst deviation of all 16 levels from 1.06 x Vt
   and 0.94 x Vt (Vt = 0.30 + 0.05 x code volts), signed, in percent. The same sweep with gate
   loads only (the load that ft_bias's interface allows) gives vsw_open_err_pct.
The dc run also prints the bias currents into the diodes: iref_dco_ua (sunk), iref_div_ua and
iref_buf_ua (sourced).

Loads are stand-ins until the real blocks replace them: NMOS current sinks (kit devices, a 1:10
mirror from a bench reference current) drawing 3 mA from vdco (the DCO) and 6 mA from vclk (the
clock path), plus the bias currents into kit-device diodes as the DCO, divider and buffer present
them (iref_dco from a PMOS diode at vdco).

stdout holds only "name = number" figure lines; ngspice output goes to files in SIGNOFF_DIR.
Exits non-zero when a simulation or a measurement fails.
"""
import math
import os
import re
import subprocess
import sys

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
    """Write and run one deck in batch mode; return its log text. Fails on any ngspice error."""
    deck = os.path.join(workdir, name + ".sp")
    log = os.path.join(workdir, name + ".log")
    with open(deck, "w") as f:
        f.write(deck_text)
    with open(log, "w") as f:
        proc = subprocess.run(["ngspice", "-b", deck], stdout=f, stderr=subprocess.STDOUT,
                              cwd=workdir, timeout=1800)
    text = open(log).read()
    if proc.returncode != 0:
        raise BenchError(f"ngspice failed on {name} (exit {proc.returncode}), see {log}")
    for line in text.splitlines():
        low = line.lower()
        if "error" in low and "no error" not in low:
            raise BenchError(f"ngspice reported an error in {name}: {line.strip()} (see {log})")
    return text


def head(header, netlist):
    return (f".include {header}\n.include {netlist}\n.options method=trap\n")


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
             "Vdco vdco 0 1.0",
             "XPd idco idco vdco vdco sg13_lv_pmos w=20u l=0.5u ng=2",
             "XNdiv idiv idiv 0 0 sg13_lv_nmos w=10u l=0.5u ng=2",
             "XNbuf ibuf ibuf 0 0 sg13_lv_nmos w=10u l=0.5u ng=2",
             "XB en vref t2 t1 t0 idco idiv ibuf vhi vlo s2 s1 s0 vdd 0 ft_bias",
             ".control"]
    for code in range(8):
        bits = [(code >> b) & 1 for b in range(3)]
        for b in range(3):
            lines.append(f"alter Vt{b} dc = {vdd if bits[b] else 0}")
        lines += ["op", f"print v(vref)", f"let vr{code} = v(vref)",
                  f"echo trimvref{code} = $&vr{code}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


DETECTOR_LOAD = [
    "* stand-in for ft_peakdet's reference inputs (dco_en = 1): a 1 + 1 Mohm rhigh divider from",
    "* its rail (vdco) to each reference, as in that cell",
    "XRh1 vdco gh 0 rhigh w=0.5u l=300u b=0", "XRh2 gh vhi 0 rhigh w=0.5u l=300u b=0",
    "XRl1 vdco gl 0 rhigh w=0.5u l=300u b=0", "XRl2 gl vlo 0 rhigh w=0.5u l=300u b=0"]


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
             "Vdco vdco 0 1.0",
             "XPd idco idco vdco vdco sg13_lv_pmos w=20u l=0.5u ng=2",
             "XNdiv idiv idiv 0 0 sg13_lv_nmos w=10u l=0.5u ng=2",
             "XNbuf ibuf ibuf 0 0 sg13_lv_nmos w=10u l=0.5u ng=2",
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


def main_deck(header, netlist, vdd, code, tran):
    bits = [(code >> b) & 1 for b in range(3)]
    ac_dc = round(vdd - 0.06, 4)
    src = (f"Vsup sup 0 dc {vdd} ac 1 sin({vdd} 0.03 10meg)" if tran
           else f"Vsup sup 0 dc {vdd} ac 1")
    lines = [f"* ldo bench: ft_bias and LDO A (vdco) and B (vclk), vdd = {vdd} V",
             head(header, netlist),
             src,
             "* package and bench source: 0.1 ohm and 1 nH to the die's vdd",
             "Rpkg sup sl 0.1", "Lpkg sl vdd 1n",
             "* logic inputs through 1 kohm, trim at the chosen code, sw_code 4",
             f"Ven ena 0 {vdd}", "Rena ena en 1k",
             *[f"Vt{b} t{b}a 0 {vdd if bits[b] else 0}\nRt{b} t{b}a t{b} 1k" for b in range(3)],
             f"Vs2 s2a 0 {vdd}", "Rs2 s2a s2 1k", "Vs1 s1a 0 0", "Rs1 s1a s1 1k",
             "Vs0 s0a 0 0", "Rs0 s0a s0 1k",
             "* current sense (0 V) at the bias block's and each LDO's supply pin and output pin",
             "Vib vdd vddb 0", "Via vdd vdda 0", "Vibb vdd vddl 0",
             "XB en vref t2 t1 t0 idco idiv ibuf vhi vlo s2 s1 s0 vddb 0 ft_bias",
             "XA vdda vref en voa 0 ft_ldo", "Voa voa vdco 0",
             "XL vddl vref en vob 0 ft_ldo", "Vob vob vclk 0",
             "* stand-in loads (to be replaced by ft_dco with its coil, and the clock-path blocks)",
             "Iref_a vdco ga 300u", "XNga ga ga 0 0 sg13_lv_nmos w=4u l=0.5u",
             "XNla vdco ga 0 0 sg13_lv_nmos w=40u l=0.5u ng=10",
             "Iref_b vclk gb 600u", "XNgb gb gb 0 0 sg13_lv_nmos w=4u l=0.5u",
             "XNlb vclk gb 0 0 sg13_lv_nmos w=40u l=0.5u ng=10",
             "* bias currents into the diodes the blocks present, each through a 0 V current sense",
             "Vmdco idco idcod 0", "Vmdiv idiv idivd 0", "Vmbuf ibuf ibufd 0",
             "XPd idcod idcod vdco vdco sg13_lv_pmos w=20u l=0.5u ng=2",
             "XNdiv idivd idivd 0 0 sg13_lv_nmos w=10u l=0.5u ng=2",
             "XNbuf ibufd ibufd 0 0 sg13_lv_nmos w=10u l=0.5u ng=2",
             ".control"]
    if not tran:
        lines += [
            "op",
            "let idco = -i(Vmdco)", "let idiv = i(Vmdiv)", "let ibuf = i(Vmbuf)",
            "echo idco = $&idco", "echo idiv = $&idiv", "echo ibuf = $&ibuf",
            "let vouta = v(vdco)", "let voutb = v(vclk)", "let vrefv = v(vref)",
            f"let pbias = {vdd}*i(Vib)*1e3",
            f"let pldo = {vdd}*(i(Via)-i(Voa)+i(Vibb)-i(Vob))*1e3",
            "let ila = i(Voa)", "let ilb = i(Vob)",
            "echo vouta = $&vouta", "echo voutb = $&voutb", "echo vrefv = $&vrefv",
            "echo pbias = $&pbias", "echo pldo = $&pldo",
            "echo ila = $&ila", "echo ilb = $&ilb",
            f"alter Vsup dc = {ac_dc}",
            "ac dec 20 100k 1g",
        ]
        for f, tag in FREQS:
            for inst, node, vin in (("a", "vdco", "vdda"), ("b", "vclk", "vddl")):
                lines += [f"meas ac vin_{inst}_{tag} find vm({vin}) at={f:g}",
                          f"meas ac vout_{inst}_{tag} find vm({node}) at={f:g}"]
        lines += ["meas ac peak_a max vdb(vdco)", "meas ac peak_b max vdb(vclk)"]
    else:
        lines += ["tran 0.2n 1u 0 0.2n",
                  "meas tran ripa pp v(vdco) from=0.5u to=1u",
                  "meas tran ripb pp v(vclk) from=0.5u to=1u"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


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
        log = run(trim_deck(header, netlist, vdd), "ldo_trim", workdir)
        vrefs = [parse_measures(log, [f"trimvref{c}"])[f"trimvref{c}"] for c in range(8)]
        code, vref_trim, step = pick_trim(vrefs)

        log = run(main_deck(header, netlist, vdd, code, tran=False), "ldo_acdc", workdir)
        names = ["vouta", "voutb", "vrefv", "pbias", "pldo", "ila", "ilb", "peak_a", "peak_b",
                 "idco", "idiv", "ibuf"]
        for _, tag in FREQS:
            names += [f"vin_{i}_{tag}" for i in "ab"] + [f"vout_{i}_{tag}" for i in "ab"]
        m = parse_measures(log, names)
        psrr = {}
        for _, tag in FREQS:
            for i in "ab":
                psrr[f"psrr_{i}_{tag}_db"] = psrr_db(m[f"vin_{i}_{tag}"], m[f"vout_{i}_{tag}"])
        _, worst_db = worst(psrr)

        log = run(main_deck(header, netlist, vdd, code, tran=True), "ldo_tran", workdir)
        t = parse_measures(log, ["ripa", "ripb"])

        vsw = {}
        for loaded, name in ((True, "ldo_vsw"), (False, "ldo_vsw_open")):
            log = run(vsw_deck(header, netlist, vdd, code, loaded), name, workdir)
            sw = parse_measures(log, [f"vsw{tag}{c}" for tag in ("hi", "lo") for c in range(8)])
            his = [sw[f"vswhi{c}"] for c in range(8)]
            los = [sw[f"vswlo{c}"] for c in range(8)]
            vsw[loaded] = (his, los, vsw_worst(his, los)[1])
    except (BenchError, subprocess.TimeoutExpired, OSError) as e:
        print(f"ldo bench failed: {e}", file=sys.stderr)
        return 1

    out = [("vout_v", m["vouta"]), ("vout_b_v", m["voutb"]), ("psrr_db", worst_db)]
    out += [(k, psrr[k]) for k in sorted(psrr)]
    out += [("vref_v", m["vrefv"]), ("vref_untrim_v", vrefs[4]), ("vref_step_mv", step * 1e3),
            ("vref_trim_code", code), ("pbias_mw", m["pbias"]), ("pldo_mw", m["pldo"]),
            ("iload_a_ma", m["ila"] * 1e3), ("iload_b_ma", m["ilb"] * 1e3),
            ("ripple_a_mv", t["ripa"] * 1e3), ("ripple_b_mv", t["ripb"] * 1e3),
            ("ac_peak_a_db", m["peak_a"]), ("ac_peak_b_db", m["peak_b"]),
            ("iref_dco_ua", m["idco"] * 1e6), ("iref_div_ua", m["idiv"] * 1e6),
            ("iref_buf_ua", m["ibuf"] * 1e6),
            ("vsw_hi_v", vsw[True][0][4]), ("vsw_lo_v", vsw[True][1][4]),
            ("vsw_err_pct", vsw[True][2]), ("vsw_open_err_pct", vsw[False][2])]
    for name, value in out:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
