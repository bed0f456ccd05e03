"""Decks around ensdelayslope_core: the calibration run with the logic acting, then runs at its code.

Every deck places the core first and in the same way, so a mismatch sample
draws the same devices in the calibration run and in the runs that follow.
"""

import spice

T_CLOCK = 40e-9
T_CLOCK_START = 20e-9   # the bench starts CLK here; the core needs it only from reset release
T_RELEASE = 30e-9       # between clock edges; the supplies are on from the operating point
CAL_CYCLES_MAX = 40.5  # the row allows 40 cycles from the release; the search needs 33.8
DONE_STOP_V = 0.75       # above half of VDDD at every corner, below VDDD at 1.14 V

CORE = """\
.include design/filter.sp
.include design/cal_loop.sp
.include design/ensdelayslope_core.sp
Xdut vdd vddd vss in out clk slope1 slope0 cal_en settle sel_p sel_n chop strobe d5 d4 d3 d2 d1 d0 cmp_out ensdelayslope_core
Cload out vss 150f
Vvss vss 0 0
Vslope1 slope1 0 {slope1}
Vslope0 slope0 0 {slope0}
* KLU finds the whole core's operating point at slow_cold at code 55, where the default
* solver's gmin and source stepping both fail.
.options method=gear reltol=1e-4 klu
"""

# The loop of the core alone, in the core's own order, so that a mismatch
# sample draws the same loop devices here as in the runs of the whole core.
LOOP = """\
.include design/cal_loop.sp
Xloop vdd vddd vss clk slope1 slope0 cal_en settle sel_p sel_n chop strobe d5 d4 d3 d2 d1 d0 cmp_out vbp vtl vcm cal_loop
Xlp vbp vtl vbpf vtlf vss biaslp
Vvss vss 0 0
Vslope1 slope1 0 {slope1}
Vslope0 slope0 0 {slope0}
.options method=gear reltol=1e-4 klu
"""

# The XSPICE bridges make ngspice cut trtol to 1, and xtrtol=7 restores it. The code, P and N
# stay the same with and without it at typ and slow_cold (doc/calibration_notes.rst), and the
# transient takes about half the time.
LOGIC = """\
Vvdd vdd 0 {{vdd}}
Vvddd vddd 0 {{vddd}}
Vclk clk_s 0 pulse(0 {{vddd}} {t_clock} 200p 200p {high} {period})
Rclk clk_s clk 50
Vrst rst_s 0 pwl(0 0 {t_release} 0 {t_edge} {{vddd}})
Rrst rst_s rst_n 50
{logic}
* The run stops about 7 ns after CAL_DONE, through a copy of it delayed by an RC, so the
* idle cycles after the search cost nothing. t_stop only bounds a search that never ends.
Rdone cal_done done_late 10k
Cdone done_late 0 1p
.save v(rst_n) v(cal_done) v(done_late) v(strobe) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v({p}) v({n}) v({vcm})
.csparam logic_high={{vddd}}
.control
set xtrtol=7
stop when v(done_late) > {done_level}
tran {t_step} {t_stop}
let half = logic_high / 2
meas tran t_release when v(rst_n)=$&half rise=1
meas tran t_done when v(cal_done)=$&half rise=1
meas tran t_end when v(done_late)=$&half rise=1
let cycles = (t_done - t_release) / {period}
echo "cal_cycles = $&cycles"
let code = (32*v(d5) + 16*v(d4) + 8*v(d3) + 4*v(d2) + 2*v(d1) + v(d0)) / logic_high
meas tran cal_code find code at=$&t_end
let p_dev = v({p}) - v({vcm})
let n_dev = v({n}) - v({vcm})
let cm_dev = (p_dev + n_dev) / 2
meas tran p_last_v find p_dev when v(strobe)=$&half rise=6
meas tran n_last_v find n_dev when v(strobe)=$&half rise=6
meas tran p_max_v max p_dev from={t_release} to=$&t_end
meas tran p_min_v min p_dev from={t_release} to=$&t_end
meas tran n_max_v max n_dev from={t_release} to=$&t_end
meas tran n_min_v min n_dev from={t_release} to=$&t_end
meas tran cm_max_v max cm_dev from={t_release} to=$&t_end
meas tran cm_min_v min cm_dev from={t_release} to=$&t_end
echo "p_last = $&p_last_v"
echo "n_last = $&n_last_v"
echo "p_max = $&p_max_v"
echo "p_min = $&p_min_v"
echo "n_max = $&n_max_v"
echo "n_min = $&n_min_v"
echo "cm_max = $&cm_max_v"
echo "cm_min = $&cm_min_v"
.endc
"""

# The logic's idle state after the search: the replica's output on its dump, the
# comparator stopped.
FIXED = """\
Vvdd vdd 0 {{vdd}}
Vvddd vddd 0 {{vddd}}
Vclk clk 0 0
Vcal cal_en 0 0
Vsettle settle 0 {{vddd}}
Vselp sel_p 0 0
Vseln sel_n 0 0
Vchop chop 0 {{vddd}}
Vstrobe strobe 0 0
{codes}"""


def logic():
    """The logic's bridges and its d_cosim model, as the whole-circuit deck places them."""
    text = (spice.ROOT / "benches" / "top.sp").read_text()
    start = text.index("* CALIBRATION LOGIC\n") + len("* CALIBRATION LOGIC\n")
    return text[start:text.index("\n\n", start)]


def code_sources(code):
    """The six DAC pins held at CODE, most significant first."""
    return "".join(f"Vd{i} d{i} 0 {{vddd}}\n" if code >> i & 1 else f"Vd{i} d{i} 0 0\n"
                   for i in range(5, -1, -1))


def slope_levels(slope):
    bits = {"00": (0, 0), "01": (0, 1), "10": (1, 0), "11": (1, 1)}[slope]
    return {"slope1": "{vdd}" if bits[0] else "0", "slope0": "{vdd}" if bits[1] else "0"}


def run_loop(devices, name, nodes=("xdut.xloop.p", "xdut.xloop.n", "xdut.xloop.xrep.dump"), details=None):
    """Run DEVICES with the reset released and the logic acting; return the code and cycles.

    DETAILS, a dict, receives P and N against their reset level over the run.
    """
    t_stop = T_RELEASE + CAL_CYCLES_MAX * T_CLOCK
    body = devices + LOGIC.format(
        logic=logic(), t_clock=T_CLOCK_START, high=T_CLOCK / 2 - 200e-12, period=T_CLOCK,
        t_release=T_RELEASE, t_edge=T_RELEASE + 200e-12, t_step=t_stop / 50, t_stop=t_stop,
        done_level=DONE_STOP_V, p=nodes[0], n=nodes[1], vcm=nodes[2])
    figures = spice.run_shared(name, body, expect=("cal_cycles", "cal_code"), stop_figure="t_end")
    if details is not None:
        details.update(figures)
    code = int(round(figures["cal_code"]))
    if not 0 <= code <= 63 or abs(figures["cal_code"] - code) > 0.05:
        raise spice.SimulationError(f"{name}: code {figures['cal_code']} is not settled")
    return code, figures["cal_cycles"]


LOOP_NODES = ("xloop.p", "xloop.n", "xloop.xrep.dump")


def calibrate(slope="00", name="cal_loop", details=None):
    """Calibrate the core's loop at this corner and sample."""
    return run_loop(LOOP.format(**slope_levels(slope)), name, LOOP_NODES, details)


def fixed(code, slope="00", analysis=""):
    """Deck body of the core held at a code, with the bench's input and analysis."""
    return CORE.format(**slope_levels(slope)) + FIXED.format(codes=code_sources(code)) + analysis
