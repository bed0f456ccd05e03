* top: whole circuit from a supply ramp through calibration to tone bursts
.include design/filter.sp
.include design/cal_loop.sp
.include design/ensdelayslope_core.sp

* TIMELINE
* RST_N is released exactly the specified minimum after the supply is valid.
* CLK starts four cycles before the release, because the core needs it only
* from then on and every edge costs simulation time. The release falls 10 ns
* after a rising edge, so the synchroniser sees no race.
.param tramp=100n trst=2u tclk=40n tclk0={tramp+trst-4*tclk-10n}
.param tb1=4.0u tb2=4.25u half=50n amp=0.05

* SUPPLIES
Vvdd vdd_s 0 pwl(0 0 {tramp} {vdd})
Vvddd vddd_s 0 pwl(0 0 {tramp} {vddd})
Rvdd vdd_s vdd 0.5
Rvddd vddd_s vddd 0.5
Vvss vss 0 0

* CLOCK AND RESET
Vclk clk_s 0 pulse(0 {vddd} {tclk0} 200p 200p {tclk/2-200p} {tclk})
Rclk clk_s clk_in 50
Vrst rst_s 0 pwl(0 0 {tramp+trst} 0 {tramp+trst+200p} {vddd})
Rrst rst_s rst_n 50

* The command benches take the block below, up to its blank line, from this deck.
* CALIBRATION LOGIC
* CLK reaches the core and the logic through a clock buffer, and every logic output reaches
* its pin through a kit buffer that stands for the output stage of its flop. d_cosim's own
* default of 1 ns moved the steering after phi1, so the model adds 0.3 ns, the upper end of a
* kit flop's clock-to-output (0.19 to 0.36 ns in the typical library).
Xbclk clk clk_in vddd vss sg13g2_buf_2
.model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=20p fall_delay=20p
.model to_pins dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p
.model sar d_cosim simulation="ivlng" delay=0.3n sim_args=["$ROOT/build/rtl/cal_sar_cosim"]
Ain [clk rst_n cmp_out] [dclk drst dcmp] to_logic
Asar [dclk drst dcmp] [dd5 dd4 dd3 dd2 dd1 dd0 den ddone dset dselp dseln dchop dstr] sar
Aout [dd5 dd4 dd3 dd2 dd1 dd0 den ddone dset dselp dseln dchop dstr] [q5 q4 q3 q2 q1 q0 qen qdone qset qselp qseln qchop qstr] to_pins
Xq5 d5 q5 vddd vss sg13g2_buf_1
Xq4 d4 q4 vddd vss sg13g2_buf_1
Xq3 d3 q3 vddd vss sg13g2_buf_1
Xq2 d2 q2 vddd vss sg13g2_buf_1
Xq1 d1 q1 vddd vss sg13g2_buf_1
Xq0 d0 q0 vddd vss sg13g2_buf_1
Xqen cal_en qen vddd vss sg13g2_buf_1
Xqdone cal_done qdone vddd vss sg13g2_buf_1
Xqset settle qset vddd vss sg13g2_buf_1
Xqselp sel_p qselp vddd vss sg13g2_buf_1
Xqseln sel_n qseln vddd vss sg13g2_buf_1
Xqchop chop qchop vddd vss sg13g2_buf_1
Xqstr strobe qstr vddd vss sg13g2_buf_1

* STIMULUS
* Triangular envelopes, 100 ns wide, on 0.15 and 0.6 GHz carriers, 100 mVpp
* from a 100 ohm source.
Vtri1 tri1 0 pwl(0 0 {tb1-half} 0 {tb1} 1 {tb1+half} 0)
Vtri2 tri2 0 pwl(0 0 {tb2-half} 0 {tb2} 1 {tb2+half} 0)
Bsig sig 0 v = {amp}*(v(tri1)*sin(2*pi*0.15e9*(time-{tb1})) + v(tri2)*sin(2*pi*0.6e9*(time-{tb2})))
Rsig sig in 100

* STEP BOUND
* Gear at the steps that error control takes over a burst makes every capacitor look larger
* and moves the envelope delays by hundreds of picoseconds. Triangle pulses on a dummy node put
* a breakpoint every 25 ps over the 0.6 GHz burst (steps of 10 ps or less) and every 100 ps over
* the 0.15 GHz one, the same share of a period. step_scale=0.5 halves both for the step check.
* The bound runs from 25 ns before each envelope's peak to 35 ns after it, which holds both
* peaks, the filter's delay and the envelope's averaging window; over the whole 120 ns burst
* the delays were the same within 0.2 ps at typ and the run took longer.
.param step_scale=1 per1={200p*step_scale} per2={50p*step_scale}
Vbrk1 brk1 0 pulse(0 1 {tb1-25n} {per1/2-0.5p} {per1/2-0.5p} 1p {per1} {floor(60n/per1)})
Vbrk2 brk2 0 pulse(0 1 {tb2-25n} {per2/2-0.5p} {per2/2-0.5p} 1p {per2} {floor(60n/per2)})
Rbrk1 brk1 0 1meg
Rbrk2 brk2 0 1meg

* DEVICE
Xdut vdd vddd vss in out clk 0 0 cal_en settle sel_p sel_n chop strobe d5 d4 d3 d2 d1 d0 cmp_out ensdelayslope_core
Cload out vss 150f

* rshunt puts 1 Tohm from every node to ground (about 1 pA), so no node leaves the matrix
* singular at a clock edge; without it, at fast_cold, KLU found the replica's vcml singular
* and the step fell to 1e-20 s at the clock edge at 3.05 us.
.options method=gear reltol=1e-4 klu rshunt=1e12
.save v(in) v(out) v(rst_n) v(cal_done) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(vdd_s) v(vddd_s) i(Vvdd) i(Vvddd)
.csparam logic_high={vddd}
.control
* xtrtol stays at its default here: with xtrtol=7 the whole circuit stopped at fast_cold
* with 'timestep too small' at 2.29 us, in the first trial
tran 10n 4.36u
let half = logic_high / 2
meas tran t_release when v(rst_n)=$&half rise=1
meas tran t_done when v(cal_done)=$&half rise=1
let cycles = (t_done - t_release) / 40n
echo "cal_cycles = $&cycles"
let supply = -(v(vdd_s)*i(Vvdd) + v(vddd_s)*i(Vvddd))
meas tran p_total avg supply from=3.9u to=4.35u
let power = p_total * 1e3
echo "power_mw = $&power"
let code = (32*v(d5) + 16*v(d4) + 8*v(d3) + 4*v(d2) + 2*v(d1) + v(d0)) / logic_high
meas tran cal_code find code at=3.9u
set wr_vecnames
set wr_singlescale
wrdata top_bursts.txt v(in) v(out)
.endc
.end
