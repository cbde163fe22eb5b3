#!/usr/bin/env python3
import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

PERIOD = 78.125e-9
INTEGRATE_CLOCKS = 16
RC_NOMINAL = 6.25 * PERIOD
# In HOLD, DAC2 keeps x2 bounded only while x1 stays under about 1.9 units of 0.16 V. The search
# visits code 16 first, which held 0.3124 V at ss_rcmin_cold with the re-centred banks and a Vtest
# of 0.10 V. At 0.09 V it holds 0.281 V there, and the upper limit is reached at an RC 24 % below
# nominal.
VTEST = 0.09
X1_SCALE = 0.16
X1_HOLD_UNITS = 1.9
HELD_LIMITS = (0.1, round(X1_HOLD_UNITS * X1_SCALE, 6))
BITS = 5
CODES = 1 << BITS
AC_FREQUENCY = 200e3

# int2 at the chosen code: R2 C2 = 2 T and Rdac2 C2 = 5 T
INT2_NOMINALS = {"r2": 2 * PERIOD, "rdac2": 5 * PERIOD}

# Times are in clock periods. Rising clock edges fall on half periods and pin changes on whole
# ones, so TRIM_EN takes 2.5 periods through the synchroniser and edge detector.
RESET_RELEASE = 1
TRIM_FIRST = 4
TRIM_FALL = 38
TRIM_SECOND = 42
SEQUENCE = 2.5 + 8 + 16
HELD_FIRST = TRIM_FIRST + SEQUENCE
HELD_SECOND = TRIM_SECOND + SEQUENCE
SETTLE = 5
# the run ends between clock edges: one that ended on a rising edge stopped on 'timestep too small'
STOP = HELD_SECOND + SETTLE + 0.75

NGSPICE_ERRORS = re.compile(
    r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
    r"unable to open|mismatched|no such command|too (few|many) parameters for subcircuit|undefined parameter")


# AC drive of an integrator at its input pins, with the differential hold that sets its operating
# point (ac_rc explains it)
DIFFERENTIAL_HOLD = """vinp inp_source 0 dc 0 ac 0.5
rinp inp_source inp_ac 100
cinp inp_ac inp 1
vinn inn_source 0 dc 0 ac -0.5
rinn inn_source inn_ac 100
cinn inn_ac inn 1
rcmp inp vcm 1k
rcmn inn vcm 1k
eout hold_out 0 outp outn 1
ein hold_in 0 inp inn 1
lhold hold_out hold_sense 1g
vhold hold_sense hold_in 0
fholdp 0 inp vhold 1
fholdn inn 0 vhold 1"""


class TrimError(Exception):
    pass


def check_held(v_plus, v_minus):
    """Refuse a held pair that the procedure can't trust."""
    for name, value in (("V(+Vtest)", v_plus), ("V(-Vtest)", v_minus)):
        if not math.isfinite(value):
            raise TrimError(f"held voltage {name} is not a number")
        if abs(value) > HELD_LIMITS[1]:
            raise TrimError(f"held voltage {name} = {value:+.4f} V is outside {HELD_LIMITS[0]} V to "
                            f"{HELD_LIMITS[1]} V in magnitude: above {X1_HOLD_UNITS} units of x1, "
                            f"int2 cannot hold x2 in HOLD")
        if abs(value) < HELD_LIMITS[0]:
            raise TrimError(f"held voltage {name} = {value:+.4f} V is outside "
                            f"{HELD_LIMITS[0]} V to {HELD_LIMITS[1]} V in magnitude")
    if v_minus <= v_plus:
        raise TrimError(f"held pair is not monotonic: V(-Vtest) = {v_minus:+.4f} V "
                        f"is not above V(+Vtest) = {v_plus:+.4f} V")


def rc_from_held(v_plus, v_minus, vtest=VTEST):
    check_held(v_plus, v_minus)
    return 2 * vtest * INTEGRATE_CLOCKS * PERIOD / (v_minus - v_plus)


def search(measure, nominal=RC_NOMINAL):
    """Successive approximation from the top bit, then the nearer of the result and the code above it.

    measure(code) returns RC, which rises with code. Returns the code and every RC measured, or
    raises TrimError when the chosen code misses nominal by more than half a step.
    """
    measured = {}

    def rc(code):
        if code not in measured:
            measured[code] = measure(code)
        return measured[code]

    code = 0
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        if rc(trial) <= nominal:
            code = trial

    # ties keep the lower code
    candidates = [code] + [code + 1] * (code + 1 < CODES)
    chosen = min(candidates, key=lambda candidate: abs(rc(candidate) - nominal))

    # A die whose RC lies beyond the bank ends at code 0 or 31 with nominal outside the last step.
    lower = min(code, CODES - 2)
    step = rc(lower + 1) - rc(lower)
    if step <= 0:
        raise TrimError(f"RC does not rise from code {lower} ({rc(lower) * 1e9:.2f} ns) "
                        f"to code {lower + 1} ({rc(lower + 1) * 1e9:.2f} ns)")
    residual = rc(chosen) - nominal
    if abs(residual) > step / 2:
        raise TrimError(f"RC {rc(chosen) * 1e9:.2f} ns at code {chosen} misses nominal {nominal * 1e9:.2f} ns "
                        f"by {100 * residual / nominal:+.2f} %, more than half a step ({50 * step / nominal:.2f} %): "
                        f"the die lies beyond the bank")
    return chosen, measured


def codes_left(code):
    """Codes below and above the chosen one, and the smaller of the two."""
    if not 0 <= code < CODES:
        raise TrimError(f"code {code} lies outside 0 to {CODES - 1}")
    below, above = code, CODES - 1 - code
    return {"codes_below": below, "codes_above": above, "codes_margin": min(below, above)}


def int2_errors(rc_r2, rc_rdac2):
    """Errors of R2 C2 and Rdac2 C2 against nominal in %, and the larger in magnitude."""
    errors = {}
    for name, value in (("r2", rc_r2), ("rdac2", rc_rdac2)):
        if not math.isfinite(value) or value <= 0:
            raise TrimError(f"int2 {name} RC is {value}, not a positive number")
        errors[name] = 100 * (value / INT2_NOMINALS[name] - 1)
    worst = max(errors.values(), key=abs)
    return {"int2_r2c2_ns": rc_r2 * 1e9, "int2_rdac2c2_ns": rc_rdac2 * 1e9,
            "int2_r2c2_error_pct": errors["r2"], "int2_rdac2c2_error_pct": errors["rdac2"],
            "int2_rc_error_pct": worst}


def steps_pct(rc_by_code):
    return [100 * (upper / lower - 1) for lower, upper in zip(rc_by_code, rc_by_code[1:])]


def parse_figures(text, names):
    """The last value printed for each name; any ngspice error, absent name or non-number raises."""
    if match := NGSPICE_ERRORS.search(text):
        line = text[text.rfind("\n", 0, match.start()) + 1:].split("\n", 1)[0].strip()
        raise TrimError(f"ngspice reported: {line}")
    figures = {}
    for name in names:
        found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
        if not found:
            raise TrimError(f"ngspice printed no value for {name}")
        try:
            value = float(found[-1].rstrip(","))
        except ValueError:
            raise TrimError(f"ngspice printed {name} = {found[-1]}, not a number") from None
        if not math.isfinite(value):
            raise TrimError(f"ngspice printed {name} = {found[-1]}")
        figures[name] = value
    return figures


def check_operating_point(messages):
    """ngspice falls back to a transient operating point when Newton fails, and an AC sweep
    about such a point (here with the 1 F input capacitors still uncharged) is meaningless."""
    if re.search(r"(?i)transient op started", messages):
        raise TrimError("the operating point failed and ngspice fell back to a transient one")


def netlist_source(netlist_text, cell="int1"):
    """What the netlist says a cell came from, such as 'extracted by Magic'."""
    found = re.search(rf"(?m)^\*\s*{cell},\s*(.+?)\s*$", netlist_text)
    return found.group(1) if found else "not stated"


def read_vdd(header_text):
    found = re.findall(r"(?im)^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header_text)
    if not found:
        raise TrimError("the header sets no .param vdd")
    return float(found[-1])


def prepare_sequencer(folder):
    """Compile the RTL into folder and write a copy of the wrapper there that points at it.

    ngspice lowers the case of sim_args and can hang when Icarus finds no file, so the path is
    kept short and relative, and ngspice must run in folder.
    """
    source = ROOT / "rtl" / "trim_seq.sv"
    done = subprocess.run(["iverilog", "-g2012", "-o", "trim_seq.vvp", str(source)],
                          cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise TrimError(f"iverilog failed on {source}: {done.stderr.strip()}")
    wrapper = (ROOT / "cells" / "trim_seq.sp").read_text()
    wrapper, count = re.subn(r'sim_args\s*=\s*\[\s*"[^"]*"', 'sim_args=["trim_seq.vvp"', wrapper)
    if count != 1:
        raise TrimError("cells/trim_seq.sp has no single d_cosim sim_args to point at the compiled RTL")
    (Path(folder) / "trim_seq.sp").write_text(wrapper)


class Simulator:

    def __init__(self, header, netlist, folder):
        self.header, self.netlist, self.folder = Path(header).resolve(), Path(netlist).resolve(), Path(folder).resolve()
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise TrimError(f"{path} does not exist")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vdd = read_vdd(self.header.read_text())

        # every run of one search sees the same netlist, even if the file changes meanwhile
        copy = self.folder / "int1_netlist.spice"
        if copy != self.netlist:
            copy.write_text(self.netlist.read_text())
            self.netlist = copy
        self.runs, self.cpu_seconds = 0, 0.0
        prepare_sequencer(self.folder)

    def run(self, name, body):
        deck = self.folder / f"{name}.sp"
        log, messages = self.folder / f"{name}.log", self.folder / f"{name}.err"
        deck.write_text(body)

        # stderr goes to a file of its own, because its notes land in the middle of printed numbers
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as out, open(messages, "w") as err:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=out, stderr=err,
                                  stdin=subprocess.DEVNULL)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.runs += 1
        self.cpu_seconds += after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

        if done.returncode != 0:
            raise TrimError(f"ngspice exited with {done.returncode} on {deck}; see {log}")
        parse_figures(messages.read_text(errors="replace"), [])
        return log.read_text(errors="replace")

    def _includes(self, sequencer=True):
        return "\n".join([f'.include "{self.header}"', f'.include "{self.netlist}"'] + ['.include "trim_seq.sp"'] * sequencer)

    def _code_sources(self, code):
        return "\n".join(f"vc{bit} c{bit} 0 {self.vdd if code >> bit & 1 else 0}" for bit in range(BITS))

    def held_pair(self, code):
        """Held V(ATP) - V(ATN) for +Vtest, then -Vtest, in one run with two trim pulses."""
        period = PERIOD
        flip = (HELD_FIRST + SETTLE + 0.5) * period
        high, low = 0.6 + VTEST / 2, 0.6 - VTEST / 2
        trim = " ".join(f"{time * period:.6e} {level}" for time, level in [
            (0, 0), (TRIM_FIRST, 0), (TRIM_FIRST + 0.01, self.vdd), (TRIM_FALL, self.vdd), (TRIM_FALL + 0.01, 0),
            (TRIM_SECOND, 0), (TRIM_SECOND + 0.01, self.vdd)])
        deck = f"""trim of int1 by held voltages, code {code}
{self._includes()}

* supplies and bench references
vdd vdd 0 {self.vdd}
vss vss 0 0
vrefp vrefp_source 0 {{vrefp}}
rrefp vrefp_source vrefp 10
crefp vrefp vss 100n
vrefn vrefn_source 0 {{vrefn}}
rrefn vrefn_source vrefn 10
crefn vrefn vss 100n
vcm vcm 0 0.6
iib vdd ib 10u
cib ib vss 100f $ bias route and mirror drain

* clock and sequencer pins
vclk clk_source 0 pulse(0 {self.vdd} {period / 2:.6e} 0.5n 0.5n {period / 2 - 0.5e-9:.6e} {period:.6e})
rclk clk_source clk 50
vrstn rst_n 0 pwl(0 0 {RESET_RELEASE * period:.6e} 0 {RESET_RELEASE * period + 0.5e-9:.6e} {self.vdd})
vtrim trim_en 0 pwl({trim})
xseq vdd vss clk rst_n trim_en rst rstb conn connb test testb dacen held trim_seq

* tester: +Vtest, then -Vtest from the first hold on
vinp inp_source 0 pwl(0 {high} {flip:.6e} {high} {flip + 1e-9:.6e} {low})
rinp inp_source inp 100
vinn inn_source 0 pwl(0 {low} {flip:.6e} {low} {flip + 1e-9:.6e} {high})
rinn inn_source inn 100
catp atp vss 10p
ratp atp vss 10meg
catn atn vss 10p
ratn atn vss 10meg

* next stage estimate
xloadp outp vload vss rppd w=1u l=153.8u b=0
xloadn outn vload vss rppd w=1u l=153.8u b=0
vload vload 0 0.6

* code, and DAC1 open
{self._code_sources(code)}
vd1pa d1pa 0 {self.vdd}
vd1pb d1pb 0 {self.vdd}
vd1na d1na 0 0
vd1nb d1nb 0 0

xdut vdd vss inp inn outp outn atp atn vrefp vrefn vcm ib rst rstb conn connb test testb d1pa d1na d1pb d1nb c0 c1 c2 c3 c4 int1

* Until the first clock edge the sequencer's pins are all low, so int1 has no defined operating
* point: in all 47 runs of the earlier deck looked at (five corners), Newton, gmin and source
* stepping failed and ngspice found it by a transient. It goes there straight away; the
* measurement starts after 8 clocks of RESET.
.options noopiter gminsteps=0 srcsteps=0

.control
save v(atp) v(atn) v(held)
* 10 ns largest step: without it ngspice takes the 0.5 ns print step as its largest, and a run
* took 12700 time points instead of 2500 for the same held pair within 1 uV
tran 0.5n {STOP * period:.6e} 0 10n
meas tran held_plus_at when v(held)={self.vdd / 2} rise=1
meas tran held_minus_at when v(held)={self.vdd / 2} rise=2
let read_plus = held_plus_at + {SETTLE * period:.6e}
let read_minus = held_minus_at + {SETTLE * period:.6e}
let held = v(atp) - v(atn)
meas tran held_plus find held at=$&read_plus
meas tran held_minus find held at=$&read_minus
.endc
.end
"""
        figures = parse_figures(self.run(f"code{code:02d}", deck), ["held_plus_at", "held_minus_at", "held_plus", "held_minus"])
        for name, expected in (("held_plus_at", HELD_FIRST), ("held_minus_at", HELD_SECOND)):
            if abs(figures[name] / period - expected) > 0.25:
                raise TrimError(f"HELD rose at {figures[name] / period:.2f} clocks, not {expected}; the sequencer is off")
        return figures["held_plus"], figures["held_minus"]

    def ac_rc(self):
        """RC at every code from the differential transfer H at AC_FREQUENCY.

        1/H = -(j w RC (1 + 1/A) + 1/A) for an integrator of finite gain A, so its imaginary part
        over w is RC with the gain error only.
        """
        sweeps = []
        for code in range(CODES):
            sweeps += [f"alter vc{bit} dc={self.vdd if code >> bit & 1 else 0}" for bit in range(BITS)]
            sweeps += [f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
                       f"let rc_code{code} = abs(imag((v(inp) - v(inn)) / (v(outp) - v(outn)))) / (2 * pi * {AC_FREQUENCY:g})",
                       f"print rc_code{code}"]
        control = "\n".join(sweeps)
        deck = f"""AC RC of int1 at every code
{self._includes(sequencer=False)}

vdd vdd 0 {self.vdd}
vss vss 0 0
vrefp vrefp vss {{vrefp}}
vrefn vrefn vss {{vrefn}}
vcm vcm 0 0.6
iib vdd ib 10u

* 1 nS from every node to ground: without it the operating point of the extracted int1 failed
* at some codes at ss_cold.
.options rshunt=1e9

* The deck is static, so the sequencer's RUN levels come from sources here.
vrst rst 0 0
vrstb rstb 0 {self.vdd}
vconn conn 0 {self.vdd}
vconnb connb 0 0
vtest test 0 0
vtestb testb 0 {self.vdd}

* The integrator has no DC feedback of its own. A differential hold sets the operating point:
* through 1 GH, the output differential drives a current into the inputs until it equals the
* input differential, and at {AC_FREQUENCY / 1e3:g} kHz it carries nothing. The inputs' common
* mode is held at 0.6 V through 1 kOhm, as a tester would, because an output tied to its own
* input closes a positive common-mode loop through the input pair's tail and a weakly held one
* left the operating point to chance. 1 F carries the test signal, and the transfer is taken
* from the input pins, so the 1 kOhm divides nothing that is measured.
{DIFFERENTIAL_HOLD}
catp atp vss 10p
ratp atp vss 10meg
catn atn vss 10p
ratn atn vss 10meg

xloadp outp vload vss rppd w=1u l=153.8u b=0
xloadn outn vload vss rppd w=1u l=153.8u b=0
vload vload 0 0.6

{self._code_sources(0)}
vd1pa d1pa 0 {self.vdd}
vd1pb d1pb 0 {self.vdd}
vd1na d1na 0 0
vd1nb d1nb 0 0

xdut vdd vss inp inn outp outn atp atn vrefp vrefn vcm ib rst rstb conn connb test testb d1pa d1na d1pb d1nb c0 c1 c2 c3 c4 int1

.control
{control}
.endc
.end
"""
        text = self.run("ac", deck)
        check_operating_point((self.folder / "ac.err").read_text(errors="replace"))
        figures = parse_figures(text, [f"rc_code{code}" for code in range(CODES)])
        return [figures[f"rc_code{code}"] for code in range(CODES)]

    def int2_rc(self, code):
        """R2 C2 and Rdac2 C2 of int2 at code, from one AC run at AC_FREQUENCY driven at the input
        pins and at the references.

        int2's low gain and short RC put about 3 % of op-amp error into the transfer from its pins,
        which int1's AC figure is taken from. Here each element is taken apart instead: R2 and
        Rdac2 (with its switch) from the current into each pin and the drop to the virtual ground,
        and C2 from the sum of both currents and the voltage across the bank.
        """
        omega = f"(2 * pi * {AC_FREQUENCY:g})"
        deck = f"""AC R2, Rdac2 and C2 of int2 at code {code}
{self._includes(sequencer=False)}

vdd vdd 0 {self.vdd}
vss vss 0 0
vrefp vrefp_source 0 dc {{vrefp}} ac 0.5
rrefp vrefp_source vrefp 10
vrefn vrefn_source 0 dc {{vrefn}} ac -0.5
rrefn vrefn_source vrefn 10
vcm vcm 0 0.6
iib vdd ib 10u
.options rshunt=1e9

* DAC2 holds side a at VREFP and side b at VREFN
vd2pa d2pa 0 0
vd2na d2na 0 0
vd2pb d2pb 0 {self.vdd}
vd2nb d2nb 0 {self.vdd}

* differential hold of int1's AC deck, which also takes up DAC2's DC current
{DIFFERENTIAL_HOLD}

* pin currents
vpin_inp inp inp_pin 0
vpin_inn inn inn_pin 0
vpin_vrefp vrefp vrefp_pin 0
vpin_vrefn vrefn vrefn_pin 0

* summing network of the quantizer
rloadp outp vload 10k
rloadn outn vload 10k
vload vload 0 0.6

{self._code_sources(code)}

xdut vdd vss inp_pin inn_pin outp outn vrefp_pin vrefn_pin vcm ib d2pa d2na d2pb d2nb c0 c1 c2 c3 c4 int2

.control
ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}
let ground = v(xdut.ga) - v(xdut.gb)
let input_current = i(vpin_inp) - i(vpin_inn)
let dac_current = i(vpin_vrefp) - i(vpin_vrefn)
let r2 = real((v(inp_pin) - v(inn_pin) - ground) / input_current)
let rdac2 = real((v(vrefp_pin) - v(vrefn_pin) - ground) / dac_current)
let c2 = imag((input_current + dac_current) / (ground - v(outp) + v(outn))) / {omega}
let rc_r2 = r2 * c2
let rc_rdac2 = rdac2 * c2
print r2 rdac2 c2 rc_r2 rc_rdac2
.endc
.end
"""
        text = self.run("int2_ac", deck)
        check_operating_point((self.folder / "int2_ac.err").read_text(errors="replace"))
        figures = parse_figures(text, ["r2", "rdac2", "c2", "rc_r2", "rc_rdac2"])
        return figures["rc_r2"], figures["rc_rdac2"]


def trim(simulator):
    """The search on held voltages. Returns the code, its RC and held pair, and the visited code
    with the widest held pair."""
    pairs = {}

    def measure(code):
        pairs[code] = simulator.held_pair(code)
        try:
            rc = rc_from_held(*pairs[code])
        except TrimError as error:
            raise TrimError(f"code {code}: {error}") from None
        print(f"code {code:2d}: held {pairs[code][0]:+.4f} V, {pairs[code][1]:+.4f} V, "
              f"RC {rc * 1e9:.2f} ns", file=sys.stderr, flush=True)
        return rc

    code, measured = search(measure)
    widest = max(pairs, key=lambda visited: pairs[visited][1] - pairs[visited][0])
    return code, measured[code], pairs[code], widest


def main(argv=None):
    parser = argparse.ArgumentParser(description="trim of the first integrator's RC")
    parser.add_argument("verb", choices=["search", "bench", "steps", "sequencer"],
                        help="search: code from held voltages; bench: search, then AC RC at every code; "
                             "steps: only the AC RC at every code and its steps; "
                             "sequencer: only write trim_seq.sp and its compiled RTL into the folder")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args(argv)
    for name in ("dir",) if options.verb == "sequencer" else ("header", "netlist", "dir"):
        if not getattr(options, name):
            parser.error(f"--{name} or SIGNOFF_{name.upper()} is needed")

    try:
        if options.verb == "sequencer":
            Path(options.dir).mkdir(parents=True, exist_ok=True)
            prepare_sequencer(Path(options.dir).resolve())
            return 0

        simulator = Simulator(options.header, options.netlist, options.dir)
        netlist_text = simulator.netlist.read_text()
        for cell in ("int1", "int2"):
            print(f"{cell} netlist: {netlist_source(netlist_text, cell)}")
        if options.verb == "steps":
            rc_ac = simulator.ac_rc()
            steps = steps_pct(rc_ac)
            figures = {"step_min_pct": min(steps), "step_max_pct": max(steps),
                       "rc_code0_ns": rc_ac[0] * 1e9, "rc_code31_ns": rc_ac[-1] * 1e9, "ac_cpu_s": simulator.cpu_seconds}
            for name, value in figures.items():
                print(f"{name} = {value:.6g}")
            return 0

        code, rc_held, (v_plus, v_minus), widest = trim(simulator)
        search_runs, search_cpu = simulator.runs, simulator.cpu_seconds
        figures = {"code": code, "rc_held_ns": rc_held * 1e9, "rc_error_held_pct": 100 * (rc_held / RC_NOMINAL - 1),
                   "held_plus_v": v_plus, "held_minus_v": v_minus, "widest_held_code": widest,
                   "search_runs": search_runs, "search_cpu_s": search_cpu} | codes_left(code)
        if options.verb == "bench":
            rc_ac = simulator.ac_rc()
            steps = steps_pct(rc_ac)
            figures |= {"rc_error_pct": 100 * (rc_ac[code] / RC_NOMINAL - 1),
                        "rc_held_minus_ac_pct": 100 * (rc_held / rc_ac[code] - 1),
                        "step_min_pct": min(steps), "step_max_pct": max(steps),
                        "rc_code0_ns": rc_ac[0] * 1e9, "rc_code31_ns": rc_ac[-1] * 1e9,
                        "ac_cpu_s": simulator.cpu_seconds - search_cpu}
            figures |= int2_errors(*simulator.int2_rc(code))
    except TrimError as error:
        print(f"trim failed, no code chosen: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
