* pintail-front testmode record: channel under the test controller, two passes of the eight codes at period 32
.include $ROOT/spice/channel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies and references
vsupply supply 0 {vdd}
rsupply supply vdd 1
vground vss 0 0
ibias vdd ibias 10u
rbias vdd ibias 1g
vinjsrc vinjsrc 0 0.5
rinj vinjsrc vinj 100

* strip model, no hit
cstrip in vss 10p

* bunch clock, reset and tester
* test_en stays high to the end, so the exit is not simulated.
vclock clock_src 0 pulse(0 {vdd} 10n 1n 1n 11.5n 25n)
rclock clock_src clock 50
vreset reset_src 0 pwl(0 0 40n 0 41n {vdd})
rreset reset_src rst_n 50
vtest test_src 0 pwl(0 0 113n 0 114n {vdd})
rtest test_src test_en 50

* Period 32 gives the opposite-polarity pulse of each plate's return ramp time to settle. At period 16
* the sample after code 7 reads about 7 mV high, and at 32 still about 1.8 mV low.
aclock [clock rst_n por_n test_en] [clock_d reset_d por_d test_d] bridge_in
aperiod [vss vss vdd vss vss vss vss vss] [period7 period6 period5 period4 period3 period2 period1 period0] bridge_in
actl [clock_d reset_d por_d test_d period7 period6 period5 period4 period3 period2 period1 period0]
+ [enable_d fire2_d fire1_d fire0_d code2_d code1_d code0_d flag_d refresh_d hold_d ready_d] testctl
.model testctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/pintail_testctl.vvp"] delay=100p
.model bridge_in adc_bridge in_low=0.8 in_high=0.8 rise_delay=10p fall_delay=10p

* drive, flag and code
adrive [enable_d fire0_d fire1_d fire2_d refresh_d hold_d] [inj_en_d inj_fire0_d inj_fire1_d inj_fire2_d refresh_dr hold_dr] bridge_drive
.model bridge_drive dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=200p t_fall=200p
aflag [flag_d code0_d code1_d code2_d ready_d] [strobe_flag code0 code1 code2 ready] bridge_flag
.model bridge_flag dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=200p t_fall=200p

* kit buffers into the injector and the reset cell
xbufen inj_en_d vss vss vdd vdd inj_en_a sky130_fd_sc_hd__buf_2
xbuffire0 inj_fire0_d vss vss vdd vdd inj_fire0_a sky130_fd_sc_hd__buf_2
xbuffire1 inj_fire1_d vss vss vdd vdd inj_fire1_a sky130_fd_sc_hd__buf_2
xbuffire2 inj_fire2_d vss vss vdd vdd inj_fire2_a sky130_fd_sc_hd__buf_2
xbufrefresh refresh_dr vss vss vdd vdd refresh_a sky130_fd_sc_hd__buf_2
xbufhold hold_dr vss vss vdd vdd hold_a sky130_fd_sc_hd__buf_2

Xdut in out ibias vinj inj_en_a inj_fire0_a inj_fire1_a inj_fire2_a refresh_a hold_a por_n vdd vss channel

* sampling switch and 1 pF, on a copy of the bunch clock delayed by 5 ns
* The delay puts the switch's opening at the pulse's peak (about 17.5 ns after the strobe edge) rather
* than on its rising edge, where the ps timing steps of the simulation move the sample by a mV.
vsampleclock sample_clock_src 0 pulse(0 {vdd} 15n 1n 1n 11.5n 25n)
rsampleclock sample_clock_src sample_clock 50
xbufclock sample_clock vss vss vdd vdd sample sky130_fd_sc_hd__buf_2
xswitch out sample smp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xhold smp vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1

.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames
save v(smp) v(out) v(strobe_flag) v(inj_en_a) v(sample) v(code0) v(code1) v(code2)
tran 0.1n 14u 0 1n
let flag = v(strobe_flag)
let enable = v(inj_en_a)
let clock = v(sample)
let bit0 = v(code0)
let bit1 = v(code1)
let bit2 = v(code2)
wrdata testmode_record.dat v(smp) v(out) flag enable clock bit0 bit1 bit2
.endc
.end
