"""Decks around ensdelayslope_core: the whole circuit's calibration with the logic acting, then runs at its code.

Every deck places the core first and in the same way, so a mismatch sample
draws the same devices in the calibration run and in the runs that follow.
"""

import spice

T_CLOCK = 40e-9
CAL_CYCLES_MAX = 40.5  # the row allows 40 cycles from the release; the search needs 33.8
DONE_STOP_V = 0.75       # above half of VDDD at every corner, below VDDD at 1.14 V

# d_cosim's outputs sit at 0 V in the operating point (code 0, settle low) and take their
# reset values only once the transient starts. The outputs that reset raises are held at
# VDDD for the operating point, which is then the settled reset state at code 32, inbuf's
# 28 us coupling included. RST_N stays low for 2 us after it with CLK stopped, and CLK
# starts one edge before the release. CLK reaches nothing in reset but the gate that CAL_EN
# holds shut, and with it stopped the reset costs few time steps.
T_RELEASE = 2e-6
T_CLOCK_START = T_RELEASE - 10e-9
T_STEP = CAL_CYCLES_MAX * T_CLOCK / 50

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

# IN from the bench's 100 ohm source, at rest during the calibration
SOURCE = """\
Vsig sig 0 dc 0
Rsig sig in 100
"""

# The loop of the core alone, in the core's own order, so that a mismatch
# sample draws the same loop devices here as in the runs of the whole core.
# The cal bench takes the replica's operating points from it.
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
Rclk clk_s clk_in 50
Vrst rst_s 0 pwl(0 0 {t_release} 0 {t_edge} {{vddd}})
Rrst rst_s rst_n 50
{logic}
.ic v(q5)={{vddd}} v(qset)={{vddd}} v(qchop)={{vddd}}
* The run stops about 7 ns after CAL_DONE, through a copy of it delayed by an RC, so the
* idle cycles after the search cost nothing. t_stop only bounds a search that never ends.
Rdone cal_done done_late 10k
Cdone done_late 0 1p
.save v(rst_n) v(cal_done) v(done_late) v(strobe) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v({p}) v({n}) v({vcm}) v({vtl})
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
meas tran vtl_early find v({vtl}) at={t_settled}
meas tran vtl_release find v({vtl}) at={t_release}
let vtl_drift = 1000 * (vtl_release - vtl_early)
echo "vtl_reset_drift_mv = $&vtl_drift"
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


CORE_NODES = ("xdut.xloop.p", "xdut.xloop.n", "xdut.xloop.xrep.dump", "xdut.vtl")


def calibrate(slope="00", name="cal_core", details=None):
    """Release the whole core from a settled reset with the logic acting; return the code and cycles.

    DETAILS, a dict, receives P and N against their reset level over the run,
    and vtl's drift over the last 200 ns of the reset.
    """
    p, n, vcm, vtl = CORE_NODES
    t_stop = T_RELEASE + CAL_CYCLES_MAX * T_CLOCK
    body = CORE.format(**slope_levels(slope)) + SOURCE + LOGIC.format(
        logic=logic(), t_clock=T_CLOCK_START, high=T_CLOCK / 2 - 200e-12, period=T_CLOCK,
        t_release=T_RELEASE, t_edge=T_RELEASE + 200e-12, t_settled=T_RELEASE - 200e-9, t_step=T_STEP,
        t_stop=t_stop, done_level=DONE_STOP_V, p=p, n=n, vcm=vcm, vtl=vtl)
    figures = spice.run_shared(name, body, expect=("cal_cycles", "cal_code", "vtl_reset_drift_mv"),
                               stop_figure="t_end")
    if details is not None:
        details.update(figures)
    code = int(round(figures["cal_code"]))
    if not 0 <= code <= 63 or abs(figures["cal_code"] - code) > 0.05:
        raise spice.SimulationError(f"{name}: code {figures['cal_code']} is not settled")
    return code, figures["cal_cycles"]


def fixed(code, slope="00", analysis=""):
    """Deck body of the core held at a code, with the bench's input and analysis."""
    return CORE.format(**slope_levels(slope)) + FIXED.format(codes=code_sources(code)) + analysis
