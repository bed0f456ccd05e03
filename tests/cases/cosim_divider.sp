d_cosim check: a divider in Icarus under ngspice must count the clock's edges
Vclk clk 0 pulse(0 1.2 5n 100p 100p 9.9n 20n)
.model to_logic adc_bridge in_low=0.6 in_high=0.6 rise_delay=20p fall_delay=20p
.model to_pins dac_bridge out_low=0 out_high=1.2 t_rise=100p t_fall=100p
.model divider d_cosim simulation="ivlng" sim_args=["../../build/rtl/cosim_divider"]
Ain [clk] [dclk] to_logic
Adiv [dclk] [dq1 dq0] divider
Aout [dq1 dq0] [q1 q0] to_pins
Rq1 q1 0 1meg
Rq0 q0 0 1meg
.control
tran 100p 60n
* rising edges at 5, 25 and 45 ns; an edge counted twice would read 2, a lost one 2 or less
meas tran q1_mid find v(q1) at=50n
meas tran q0_mid find v(q0) at=50n
let count_mid = (2*q1_mid + q0_mid) / 1.2
echo "count_at_50ns = $&count_mid"
.endc
.end
