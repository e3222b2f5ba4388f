* lock_fsm in d_cosim against a behavioural row and regulator

* tref, stop, the row and the schedule, and the model's ports, come from the run folder
.include params.spice
.include ports.spice

* reference, reset, power-down, preload
vclk clk_a 0 pulse(0 1 {tref/2} 1p 1p {tref/2-1p} {tref})
vrst rst_a 0 pwl(0 0 {t_rst} 0 {t_rst+1p} 1)
vpd pd_a 0 pwl(0 0 {t_pd1_on} 0 {t_pd1_on+1p} 1 {t_pd1_off} 1 {t_pd1_off+1p} 0
+ {t_pd2_on} 0 {t_pd2_on+1p} 1 {t_pd2_off} 1 {t_pd2_off+1p} 0
+ {t_pd3_on} 0 {t_pd3_on+1p} 1 {t_pd3_off} 1 {t_pd3_off+1p} 0)
vpre pre_a 0 pwl(0 0 {t_pre_on} 0 {t_pre_on+1p} 1 {t_pre_off} 1 {t_pre_off+1p} 0)
vlock lock_point 0 pwl(0 {lock1} {t_move} {lock1} {t_move+1p} {lock2})
bclkn clkn_a 0 v = 1 - v(clk_a)

abridge [clk_a clkn_a rst_a pd_a pre_a] [clk clkn rst_n pd preload_en] adc
.model adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)

* regulator, off in reset and power-down, vddl in codes
btarget target 0 v = v(retimed_a) * (1 - v(pd_a)) * v(rst_a)
rregulator target vddl 1k
cregulator vddl 0 {tau*tref/1k} ic=0

* row delay in periods, arbiter and guard
brow delay 0 v = max(0.02, 0.5 * (1 + {slope} * (v(lock_point) - v(vddl))))
barbiter early_a 0 v = u(v(delay) - 0.5 - {offset} - floor(v(delay) - 0.5 - {offset}) - 0.5)
bguard slow_a 0 v = u(0.5 - 9 * v(delay) / 16 - floor(0.5 - 9 * v(delay) / 16) - 0.5)
adetector [early_a slow_a] [early_now slow_now] adc

* the detector decides near the falling reference edge
aearly early_now clkn NULL NULL early early_n dff
aslow slow_now clkn NULL NULL slow slow_n dff
.model dff d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)

* lock_fsm and its dacs sit in ports.spice, because ngspice 45 lists the
* model's ports as verilator orders them (by width, vectors msb first).
* d_cosim shows the outputs somewhere between the clock edge and its next input
* event (the falling edge), depending on the time step, so the regulator takes
* each code through flip-flops on the following rising edge, exactly one period
* late, and the icarus run of this stimulus delays its dac by as much. The code
* table is read a quarter period after the falling edge.
.model dac dac_bridge(out_low=0 out_high=1 t_rise=1e-12 t_fall=1e-12)

.options reltol=1e-6
.tran {tref/4} {t_stop} 0 {tref/50} uic
.control
run
linearize v(code_a) v(locked_a) v(vddl)
wrdata cosim.txt v(code_a) v(locked_a) v(vddl)
.endc
.end
