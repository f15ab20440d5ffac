* pintail-front power-on reset: slow supply ramp, bias step on a settled supply, supply dip

.include $ROOT/benches/bias_diodes.inc

* loop_rst load: wire and the switch gate across Mf; por_n load: a logic input
.subckt reset_load loop_rst por_n vss
Cwire loop_rst vss 5f
Xswitch vss loop_rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
Cinput por_n vss 5f
.ends

Vground vss 0 0

* slow ramp: bias full from 200 us, supply up over 1.5 ms, held, down over 1.5 ms
Vramp vdd_ramp 0 PWL(0 0 1.5m {vdd} 2.2m {vdd} 3.7m 0)
Vramp_cell vdd_ramp vdd_ramp_cell 0
Iramp vdd_ramp ibias_ramp PWL(0 0 200u 10u)
Xramp_bias ibias_ramp vbp_ramp vdd_ramp vss bias_diodes
Xramp vss loop_rst_ramp por_n_ramp ibias_ramp vbp_ramp vdd_ramp_cell vss por
Xramp_load loop_rst_ramp por_n_ramp vss reset_load

* settled supply, bias stepped on at 50 us, dip to 1.0 V at 400 us
Vstep vdd_step 0 PWL(0 0 1u {vdd} 400u {vdd} 401u 1.0 410u 1.0 411u {vdd})
Vstep_cell vdd_step vdd_step_cell 0
Istep vdd_step ibias_step PWL(0 0 50u 0 50.1u 10u)
Xstep_bias ibias_step vbp_step vdd_step vss bias_diodes
Xstep vss loop_rst_step por_n_step ibias_step vbp_step vdd_step_cell vss por
Xstep_load loop_rst_step por_n_step vss reset_load

* full supply and bias from the operating point, as the other benches start
Vop vdd_op 0 {vdd}
Iop vdd_op ibias_op 10u
Xop_bias ibias_op vbp_op vdd_op vss bias_diodes
Xop vss loop_rst_op por_n_op ibias_op vbp_op vdd_op vss por
Xop_load loop_rst_op por_n_op vss reset_load

.control
set num_threads=1
set numdgt=15
op
let released = (v(loop_rst_op) lt 0.1 * v(vdd_op)) * (v(por_n_op) gt 0.9 * v(vdd_op))
echo "op_released = $&released"

set wr_singlescale
set wr_vecnames
save v(vdd_step) v(loop_rst_step) v(por_n_step) i(vstep_cell)
tran 20n 600u 0 20n uic
wrdata por_step.dat v(vdd_step) v(loop_rst_step) v(por_n_step) i(vstep_cell)
reset
save v(vdd_ramp) v(xramp.vdd_ok) v(loop_rst_ramp) v(por_n_ramp)
tran 1u 3.7m 0 1u uic
wrdata por_ramp.dat v(vdd_ramp) v(xramp.vdd_ok) v(loop_rst_ramp) v(por_n_ramp)
.endc
.end
