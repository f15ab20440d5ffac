pintail-front datasheet
=======================

pintail-front is one channel of a charge-sensitive front end for silicon-strip readout in SKY130
(sky130A). A hit on a strip of 5 to 20 pF is integrated by a folded-cascode charge amplifier with a
400 fF feedback capacitor, shaped into a CR-RC pulse that peaks within 25 ns for a 40 MHz bunch
clock, and buffered by a native source follower onto a 1 pF sampling capacitor. A 1 MIP hit
(24,000 electrons) gives about 50 mV there and 10 MIP about 0.5 V. The feedback transistor is held
in weak inversion by a replica bias, so its conductance is set by the bias reference and not by
the strip's leakage. A 3-bit charge injector, stepped by a small test controller on the bunch
clock, lets a production tester calibrate the channel.

Every figure below names its source and the run that made it. "Extracted channel" means that all
six cells are simulated from their extracted layouts (Magic, capacitance only, rewritten by ``make
pex``), and "extracted core" that the preamp and the feedback bias were extracted and the shaper,
buffer and injector simulated from their schematics with estimated wire loads, as they were before
the last four cells were drawn. "Model" means the behavioural model of ``pintail/model.py`` with
parameters fitted by the ``model`` bench from block runs at the same corner. The main table and the
power-up and reset figures come from the CI run at 3a7dedb, with the extracted channel. The plots and
the other figures in the text come from one ``make datasheet`` run started on 2026-12-21, with the
circuits of commit 31700bf and the extracted core, called the datasheet run below. Three parts were
run again on the preamp of 2677435, each with the runs of the datasheet's own benches at the commit
it names: the margin against the strip (dac9e71, whose circuits are those of 2677435), the power
split and the bias range (2677435). None of them was run again with the last four cells drawn.

Block diagram
-------------

::

   strip (5-20 pF)      preamp              shaper               buffer
   leakage, charge --> folded cascode --> CR into OTA      --> native      --> nfet switch --> 1 pF
                       Cf 400 fF           R2 || C2 feedback     follower       (sampling load)
         ^             Mf feedback pfet
         |                 ^
   injector, 3-bit     fbbias: replica of Mf, input-level copy, nA mirror, every bias voltage
         ^
   pintail_testctl <-- bunch clock 40 MHz, test_en, period[7:0]

A hit draws its charge out of ``in``, so ``pre`` rises by Q/Cf, ``sh`` falls and the pulse at
``out`` is negative-going. Pulse heights are quoted as magnitudes from the baseline.

Pins
----

The channel (``spice/channel.spice``) has these pins.

==============================  =========  =========================================================
Pin                             Direction  Function
==============================  =========  =========================================================
``in``                          input      strip, and the top plates of the injector
``out``                         output     buffer output, to the sampling switch and 1 pF
``ibias``                       input      10 uA bias reference, sunk into a diode
``vinj``                        input      injection level, 0.5 V
``inj_en``                      input      test mode, from the controller through kit buffers
``inj_fire0`` to ``inj_fire2``  input      injector bits that fire on this strobe
``refresh``                     input      keepers of the injector on, at test-mode entry
``hold``                        input      preamp loop held closed, at test-mode entry
``por_n``                       output     reset cell's second release, to the controller
``vdd``, ``vss``                supply     1.62 to 1.98 V
==============================  =========  =========================================================

The test controller (``rtl/pintail_testctl.sv``) has these pins.

=================  =========  ================================================================
Pin                Direction  Function
=================  =========  ================================================================
``clk``            input      bunch clock, 40 MHz
``rst_n``          input      asynchronous reset, active low
``por_n``          input      asynchronous reset from the channel's reset cell, active low
``test_en``        input      test mode from the tester, asynchronous to ``clk``
``period[7:0]``    input      bunch clocks per strobe, taken as 16 when lower
``inj_en``         output     injector plates to ``vinj``, 32 clocks and one period ahead of
                              the first strobe
``inj_fire[2:0]``  output     bits of the current code, high for the first half of the period
``code[2:0]``      output     current injection code, 0 to 7
``strobe_flag``    output     high for one clock at each strobe
``refresh``        output     first 16 clocks after ``inj_en`` rises
``hold``           output     first 32 clocks after ``inj_en`` rises
``ready``          output     high from the third clock after both resets are released
=================  =========  ================================================================

Operating conditions
--------------------

=======================  ====================  ==================================================
Condition                Value                 Note
=======================  ====================  ==================================================
Supply ``vdd``           1.62 to 1.98 V
Temperature              0 to 70 C
Strip capacitance        5 to 20 pF            on ``in``
Open input               0 to 5 pF             stable, 45 degrees or more; the tester's is 1 pF
Strip leakage            see Leakage           the readout polarity only, drawn out of ``in``
Hit (strip model)        1 ns edges, 3 ns top  a current pulse drawn out of ``in``. Peaking is
                                               counted from its start. A slower collection peaks
                                               later.
Bias reference           10 uA within 2%       into ``ibias``; 8 to 12 uA works, see below
Injection level          0.5 V                 on ``vinj``, through 100 ohm in the benches
Bunch clock              40 MHz                ``clk``, and the sampling switch's gate
Test period              32 clocks or more     ``period``, for calibration. The controller
                                               accepts 16, which steps the codes but does not
                                               give the injection rows.
Output load              nfet switch, 1 pF     nfet_01v8_lvt 20/0.15 and a cap_mim_m3_1
=======================  ====================  ==================================================

The five corners of the tables are tt (1.80 V, 27 C), ss_cold (1.62 V, 0 C, R and C high), ss_hot
(1.62 V, 70 C, R and C high), ff_hot (1.98 V, 70 C, R and C low) and ff_hot_low (1.62 V, 70 C, R
and C low). Mismatch rows take ten fixed seeds at tt. The short benches, the reset cell's bench and
``linearity`` were also run at 36 crossings of the ranges on the circuits of commit 3a7dedb, with
every cell extracted, and every one of their rows is met there (``doc/crossings.rst``).

The bias reference sets every current of the channel, so the supply power follows it. The power row
(1.8 mW at tt) holds only up to about 10.3 uA, which is why the reference must be within 2% of
10 uA. Over a wider range the channel keeps working, with more noise and a little less gain at the
low end. The figures are at tt and 10 pF, from the datasheet bench ``benches/datasheet/bias_range.sp``
(extracted core, ``signoff sim doc/datasheet.toml bias_range --corner tt`` at commit 2677435).

================  ============  ===========  ==============
``ibias``         Power (mW)    1 MIP (mV)   ENC at 10 pF
================  ============  ===========  ==============
8 uA              1.409         47.2         1244 e
10 uA             1.755         49.0         1182 e
12 uA             2.095         50.2         1136 e
================  ============  ===========  ==============

Levels
------

The level of ``in`` and ``pre`` comes from the datasheet run at 31700bf (the ``leakage_sweep`` runs
without leakage). The levels of ``smp`` come from the CI run at 3a7dedb
(the ``pulse`` runs for the idle level and the ``linearity`` runs at 10 MIP). At idle the feedback
transistor carries no current, so ``pre`` sits at the level of ``in``.

===================================  ========  ==========================  ===================
Node                                 tt        Over the five corners       Run
===================================  ========  ==========================  ===================
``in`` and ``pre``, idle             0.658 V   0.616 to 0.686 V            ``leakage_sweep``
``smp``, idle                        0.773 V   0.737 to 0.777 V            ``pulse``
``smp`` at the 10 MIP peak, 10 pF    0.267 V   0.231 to 0.322 V            ``linearity``
``smp`` at the 10 MIP peak, 5 pF     0.244 V   0.202 to 0.302 V            ``linearity``
===================================  ========  ==========================  ===================

The sampling switch is an nfet with its gate at ``vdd``, so ``out`` stays in the lower half of
the supply. At idle at ss_cold the switch's source sits at 0.777 V, 78 mV above its threshold of
0.764 V (with its body effect), and it conducts 348 ohm, 0.35 ns with the 1 pF; a hit pulls ``out``
down and raises its overdrive (an operating point taken by hand on a copy of the ``linearity``
deck of the CI run at 3a7dedb, ss_cold, extracted channel).

Main table
----------

Every row that CI judges is listed here, with its limit. The figures come from the CI run at
commit 3a7dedb on 2026-12-22 (``.ci/run`` on a clean clone, ``signoff run`` of
``signoff/pintail.toml`` and ``signoff/core.toml``, both ending in ``SIGNOFF PASS``), with every
cell extracted. The plots come from the datasheet run, made at commit 31700bf before the reset
cell, the entry refresh, the fold bypass and the last four cells' layouts, except where a plot says
otherwise. "Worst" is the value nearest to or furthest past the limit over
the five corners, or over the ten mismatch samples at tt for the rows marked (mm). The
rows marked (stretch) gate nothing, and ``enc_slope`` is missed at every corner.

.. list-table::
   :header-rows: 1
   :widths: 22 30 14 9 13 14 12

   * - Row
     - Figure
     - Limit
     - tt
     - Worst (where)
     - Source
     - Run
   * - ``enc_10pf``
     - ENC at 10 pF, ``.noise``, injector off
     - ≤ 1500 e
     - 1214
     - 1405 (ff_hot)
     - extracted channel
     - CI, 3a7dedb
   * - ``peaking_20pf``
     - peaking time after the start of a 5 ns charge, 20 pF
     - ≤ 25 ns
     - 18.8
     - 22.9 (ss_hot, 20 pF)
     - extracted channel
     - CI, 3a7dedb
   * - ``residue_50ns``
     - residue 50 ns after the peak, 5 and 20 pF
     - ≤ 40 %
     - 7.46, 11.4
     - 22.1 (ss_hot, 20 pF)
     - extracted channel
     - CI, 3a7dedb
   * - ``linearity``
     - deviation from a line, 0.25 to 10 MIP, 10 pF
     - ≤ 2 % FS
     - 0.341
     - 0.772 (ff_hot)
     - extracted channel
     - CI, 3a7dedb
   * - ``linearity_strips``
     - the same on a 5 pF and a 20 pF strip
     - ≤ 2 % FS
     - 0.564, 0.125
     - 1.33 (ff_hot, 5 pF)
     - extracted channel
     - CI, 3a7dedb
   * - ``leakage_50na``
     - 1 MIP peak drop with 50 nA in the hit's polarity
     - ≤ 10 %
     - 1.90
     - 2.65 (ss_cold)
     - extracted channel
     - CI, 3a7dedb
   * - ``inj_fullscale``
     - code 7 against the strip model, before trim
     - ≤ 10 %
     - 0.451
     - 6.19 (ff_hot_low)
     - extracted channel
     - CI, 3a7dedb
   * - ``inj_steps``
     - linearity of the eight codes
     - ≤ 2 % FS
     - 0.456
     - 0.631 (ff_hot)
     - extracted channel
     - CI, 3a7dedb
   * - ``power``
     - supply power, tt only
     - ≤ 1.8 mW
     - 1.750
     - 1.750 (tt)
     - extracted channel
     - CI, 3a7dedb
   * - ``hit_1mip_typ``
     - 1 MIP peak at 10 pF, tt only
     - 40 to 60 mV
     - 50.7
     - 50.7 (tt, 10 pF)
     - extracted channel
     - CI, 3a7dedb
   * - ``peak_10mip``
     - 10 MIP peak at 10 pF
     - 0.4 to 0.6 V
     - 0.505
     - 0.448 (ss_hot)
     - extracted channel
     - CI, 3a7dedb
   * - ``testmode``
     - flagged strobes with rising peaks under the controller
     - ≥ 8
     - 8
     - 8 (every corner)
     - extracted channel
     - CI, 3a7dedb
   * - ``pm_preamp``
     - phase margin of the preamp loop, 5 and 20 pF
     - ≥ 60 deg
     - 70.1, 101
     - 69.1 (ss_cold, 5 pF)
     - extracted channel
     - CI, 3a7dedb
   * - ``pm_preamp_open``
     - phase margin of the preamp loop, 0 and 1 pF (no strip, tester)
     - ≥ 45 deg
     - 51.5, 55.3
     - 51.1 (ss_cold, 0 pF)
     - extracted channel
     - CI, 3a7dedb
   * - ``pm_shaper``
     - phase margin of the shaper loop
     - ≥ 60 deg
     - 102
     - 101 (ss_cold)
     - extracted channel
     - CI, 3a7dedb
   * - ``startup``
     - replica bias and baseline settled after the supply ramp
     - ≤ 200 us
     - 89.2
     - 132 (ss_cold)
     - extracted channel
     - CI, 3a7dedb
   * - ``linearity_mm``
     - linearity (mm)
     - ≤ 2 % FS
     -
     - 0.525 (sample 4)
     - extracted channel
     - CI, 3a7dedb
   * - ``peak_10mip_mm``
     - 10 MIP peak (mm)
     - 0.4 to 0.6 V
     -
     - 0.510 (sample 8)
     - extracted channel
     - CI, 3a7dedb
   * - ``leakage_50na_mm``
     - leakage row (mm)
     - ≤ 10 %
     -
     - 3.93 (sample 7)
     - extracted channel
     - CI, 3a7dedb
   * - ``inj_fullscale_mm``
     - full-scale injection (mm)
     - ≤ 10 %
     -
     - 1.08 (sample 9)
     - extracted channel
     - CI, 3a7dedb
   * - ``inj_steps_mm``
     - injection code linearity (mm)
     - ≤ 2 % FS
     -
     - 0.720 (sample 9)
     - extracted channel
     - CI, 3a7dedb
   * - ``model_agreement``
     - model against the transistors, 1 MIP peak
     - ≤ 5 %
     - 0.895
     - 0.946 (ff_hot_low)
     - model and extracted core
     - CI, 3a7dedb
   * - ``model_enc_10pf``
     - ENC at 10 pF from the model's noise densities and shaping
     - ≤ 1500 e
     - 1202
     - 1386 (ff_hot)
     - model
     - CI, 3a7dedb
   * - ``ctl_bench``
     - failures of the self-checking controller bench
     - 0
     - 0
     - one run
     - RTL, Icarus
     - CI, 3a7dedb
   * - ``ctl_reset``
     - controller outputs unknown after reset
     - 0
     - 0
     - one run
     - RTL, Icarus
     - CI, 3a7dedb
   * - ``ctl_reset_idle``
     - controller outputs not idle while reset is held
     - 0
     - 0
     - one run
     - RTL, Icarus
     - CI, 3a7dedb
   * - ``ctl_route``
     - routing violations of the controller
     - 0
     - 0
     - one run
     - routed layout, OpenROAD
     - CI, 3a7dedb
   * - ``ctl_setup_slow``
     - setup slack, slow corner, 5% derate
     - ≥ 0 ns
     - 4.38
     - one run
     - routed layout, OpenROAD
     - CI, 3a7dedb
   * - ``ctl_hold_slow``
     - hold slack, slow corner, 5% derate
     - ≥ 0 ns
     - 0.413
     - one run
     - routed layout, OpenROAD
     - CI, 3a7dedb
   * - ``ctl_setup_fast``
     - setup slack, fast corner, 5% derate
     - ≥ 0 ns
     - 4.81
     - one run
     - routed layout, OpenROAD
     - CI, 3a7dedb
   * - ``ctl_hold_fast``
     - hold slack, fast corner, 5% derate
     - ≥ 0 ns
     - 0.157
     - one run
     - routed layout, OpenROAD
     - CI, 3a7dedb
   * - ``vfb_min``
     - gate of the feedback transistor at idle
     - ≥ 0.1 V
     - 0.332
     - 0.252 (ss_cold)
     - extracted channel
     - CI, 3a7dedb
   * - ``stray_pulse``
     - largest hit-polarity pulse outside a strobe
     - ≤ 0.25 MIP
     - 0.0896
     - 0.157 (ff_hot)
     - extracted channel
     - CI, 3a7dedb
   * - ``inj_powerup``
     - code 7 after the reset's release, seven supply histories, against the operating point
     - ≤ 1 %
     - 0.000715
     - 0.0100 (ss_cold)
     - extracted channel
     - CI, 3a7dedb
   * - ``supply_rejection``
     - input charge of 1 mV of supply ripple, worst from 10 kHz to 100 MHz
     - ≤ 250 e/mV
     - 89.2
     - 116 (ss_cold)
     - extracted channel
     - CI, 3a7dedb
   * - ``pm_replica``
     - phase margin of the replica amplifier's loop
     - ≥ 60 deg
     - 85.1
     - 85.1 (ss_cold)
     - extracted channel
     - CI, 3a7dedb
   * - ``preamp_resistor_noise``
     - share of the preamp's poly resistors in the noise at 10 pF
     - ≥ 1 %
     - 5.81
     - 5.27 (ss_cold)
     - extracted channel
     - CI, 3a7dedb
   * - ``preamp_charge_gain``
     - charge gain at ``pre``, preamp alone
     - 1.8 to 2.9 mV/fC
     - 2.31
     - 2.05 (ss_hot)
     - extracted cell
     - CI, 3a7dedb
   * - ``fbbias_vfb``
     - ``vfb`` at idle, feedback bias alone
     - ≥ 0.1 V
     - 0.332
     - 0.252 (ss_cold)
     - extracted cell
     - CI, 3a7dedb
   * - ``shaper_gain``
     - peak at ``sh`` for a 9.6 mV step at ``pre``, shaper alone
     - 7.8 to 8.9 V/V
     - 8.43
     - 8.06 (ff_hot_low)
     - extracted cell
     - CI, 3a7dedb
   * - ``buffer_gain``
     - small-signal gain at ``sh`` = 0.9 V, buffer alone
     - 0.75 to 1 V/V
     - 0.806
     - 0.795 (ff_hot_low)
     - extracted cell
     - CI, 3a7dedb
   * - ``injector_q7``
     - code-7 charge into a virtual ground, injector alone
     - 34.6 to 42.2 fC
     - 38.0
     - 35.8 (ff_hot_low)
     - extracted cell
     - CI, 3a7dedb
   * - ``por_cell_trip_rise``
     - rising trip on a 1.5 ms ramp, reset cell alone
     - 1.0 to 1.5 V
     - 1.309
     - 1.324 (ss_cold)
     - extracted cell
     - CI, 3a7dedb
   * - ``por_trip_rise``
     - supply at which the reset's comparator trips, rising
     - 1.0 to 1.5 V
     - 1.309
     - 1.324 (ss_cold)
     - extracted channel
     - CI, 3a7dedb
   * - ``por_trip_fall``
     - supply at which it drops again, falling
     - ≥ 1.05 V
     - 1.212
     - 1.171 (ff_hot)
     - extracted channel
     - CI, 3a7dedb
   * - ``por_hysteresis``
     - rising trip less falling trip
     - ≥ 0.05 V
     - 0.096
     - 0.095 (ff_hot_low)
     - extracted channel
     - CI, 3a7dedb
   * - ``por_delay``
     - supply and bias present to the loop's release
     - 20 to 100 us
     - 48.2
     - 42.6 (ff_hot_low)
     - extracted channel
     - CI, 3a7dedb
   * - ``por_ready_delay``
     - loop's release to the rise of ``por_n``
     - 30 to 100 us
     - 56.3
     - 84.5 (ss_hot)
     - extracted channel
     - CI, 3a7dedb
   * - ``por_current``
     - reset cell's supply current after the release
     - ≤ 1 uA
     - 0.229
     - 0.374 (ff_hot)
     - extracted channel
     - CI, 3a7dedb
   * - ``por_dip_restart``
     - a 10 us dip to 1.0 V restarts the reset
     - ≥ 1
     - 1
     - 1 (every corner)
     - extracted channel
     - CI, 3a7dedb
   * - ``por_trip_rise_mm``
     - rising trip under mismatch (mm)
     - 1.0 to 1.5 V
     -
     - 1.310 (sample 7)
     - extracted channel
     - CI, 3a7dedb
   * - ``enc_slope`` (stretch)
     - ENC slope from 5 to 20 pF
     - ≤ 60 e/pF
     - 72.6
     - 85.6 (ff_hot), missed
     - extracted channel
     - CI, 3a7dedb
   * - ``pileup`` (stretch)
     - largest peak change, 1 MIP at 1 MHz for 300 us
     - ≤ 5 %
     - 3.04
     - 4.05 (ss_hot)
     - model
     - CI, 3a7dedb

The ENC is an estimate from ``.noise`` at the sampling capacitor with the injector off, divided by
the simulated peak per electron, because ngspice's devices make no noise in a transient run. The
controller's slacks are taken with the kit's ss 100 C 1.60 V and ff -40 C 1.95 V Liberty.

Plots
-----

``make datasheet`` runs each bench at each corner into its own folder under ``build/datasheet``
and draws the plots below with ``pintail/datasheet.py``. It stops with a message, and draws
nothing, when a waveform it needs is missing or garbled. Each run folder is
``build/datasheet/BENCH_CORNER``.

Pulse shape
~~~~~~~~~~~

.. figure:: img/pulses.png

   The 1 MIP pulse at the sampling capacitor ``smp`` for 5, 10 and 20 pF strips at the five
   corners, against its idle level. From the ``pulse`` bench, extracted core, ``make datasheet``.

ENC
~~~

.. figure:: img/enc.png

   ENC against strip capacitance at the five corners, from the ``noise`` bench (``.noise`` with
   the injector off, over the peak of a 1 MIP pulse), extracted core, ``make datasheet``.

Linearity
~~~~~~~~~

.. figure:: img/linearity.png

   Peak against charge from 0.25 to 10 MIP at 10 pF, and the deviation from a straight-line fit
   in % of full scale, at the five corners. From the ``linearity`` bench's waveforms, extracted
   core, ``make datasheet``.

The plot predates the present shaper reference and follower. In the CI run at 3a7dedb, with every
cell extracted, the deviation reads 0.772% of full scale at worst on a 10 pF strip, 1.33% on 5 pF
and 0.281% on 20 pF, each at ff_hot. A 5 pF strip at the fast corners gives the fastest step and
the largest swing: 10 MIP then takes ``smp`` from 0.768 V down to 0.210 V at ff_hot.

Stability against the strip
~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. figure:: img/stability.png

   Phase margin of the preamp's loop against the strip capacitance from 0 to 20 pF at the five
   corners, from the datasheet bench ``benches/datasheet/stability_sweep.sp`` (Middlebrook's double
   injection at ``in``, as the ``stability`` bench), extracted core, ``make datasheet`` at
   dac9e71.

The specification's row covers 5 to 20 pF. A channel also runs with no strip: at wafer test, where
the tester's test capacitance on ``in`` is 1 pF, and on a strip left unbonded in a module. The
project row ``pm_preamp_open`` holds 45 degrees or more at 0 and 1 pF at every corner. A bypass of
295 fF across the output cascode M3 carries the signal past the fold's pole (design note "An open
input"). Margin and crossover from the same runs:

============  ==================  ==================  ==================  ==================
Corner        0 pF                1 pF                5 pF                20 pF
============  ==================  ==================  ==================  ==================
tt            50.5 deg, 375 MHz   54.8 deg, 288 MHz   70.2 deg, 156 MHz   100.0 deg, 50 MHz
ss_cold       50.2 deg, 385 MHz   54.4 deg, 294 MHz   68.9 deg, 160 MHz   96.8 deg, 53 MHz
ss_hot        51.3 deg, 332 MHz   55.6 deg, 253 MHz   70.5 deg, 136 MHz   98.9 deg, 44 MHz
ff_hot        51.1 deg, 346 MHz   55.9 deg, 265 MHz   72.9 deg, 142 MHz   105.5 deg, 41 MHz
ff_hot_low    51.3 deg, 327 MHz   56.2 deg, 250 MHz   73.4 deg, 134 MHz   106.2 deg, 38 MHz
============  ==================  ==================  ==================  ==================

The margin rises with the strip, because the feedback factor Cf / (Cf + Cin) falls and the loop
crosses over lower. ``make datasheet`` runs the sweep at each corner. Of the other plots only the
power split was drawn again on the present preamp.

Leakage
~~~~~~~

The feedback transistor Mf conducts more as ``pre`` rises above ``in``. Leakage drawn out of
``in``, the polarity of a hit, therefore raises Mf's conductance and shortens the feedback time
constant, and the 1 MIP peak falls slowly. Leakage pushed into ``in`` must flow through Mf the other
way, where its current levels off near 1 nA. Beyond that, ``pre`` runs down towards
``vss`` and the channel gives no pulse. The channel is meant for strips whose leakage flows in the
hit's polarity, which is the polarity of the specification's leakage row.

The datasheet bench ``benches/datasheet/leakage_sweep.sp`` sweeps the strip model's leakage source
from -50 nA to +2 uA at 10 pF. The table gives the current at which the 1 MIP peak has fallen by
10%, interpolated between the two sweep points around it, which are given in parentheses. The
values come from the datasheet run. With 50 nA in the reverse polarity there is no pulse at any
corner.

============  ===============  ===========================  =============================
Corner        Drop at +50 nA   10% in the hit's polarity    10% in the reverse polarity
============  ===============  ===========================  =============================
tt            2.04 %           289 nA (250, 300)            -0.72 nA (-0.7, -1)
ss_cold       2.79 %           220 nA (200, 250)            -0.41 nA (-0.3, -0.5)
ss_hot        2.49 %           244 nA (200, 250)            -0.54 nA (-0.5, -0.7)
ff_hot        1.53 %           366 nA (300, 400)            -1.06 nA (-1, -1.5)
ff_hot_low    2.12 %           310 nA (300, 400)            -1.05 nA (-1, -1.5)
============  ===============  ===========================  =============================

The plot shows tt and ss_cold, where both polarities reach 10% first.

.. figure:: img/leakage.png

   Fall of the 1 MIP peak at 10 pF against DC leakage, and the idle offset of ``pre`` from
   ``in``. Positive currents are drawn out of ``in``, as a hit is. A cross marks a run with no
   pulse, or one under 2% of the peak without leakage. From the datasheet bench
   ``benches/datasheet/leakage_sweep.sp``, at tt and the corner that reaches 10% first,
   extracted core, ``make datasheet``.

Injection
~~~~~~~~~

.. figure:: img/injection.png

   Peak per injection code at the five corners, and the strip model's peak for the nominal
   charge of code 7 (seven units of 10.95 fF at 0.5 V). From the ``injection`` bench, extracted
   core, ``make datasheet``.

Each injector unit is a MIM in series with an nfet gate, so the injected charge follows the
capacitor corner only in part. In the datasheet run the code-7 peak lies within 4.73% of the strip
model's at every corner (ff_hot_low is the furthest).

Test mode
~~~~~~~~~

.. figure:: img/testmode.png

   The sampling clock, ``inj_en``, ``strobe_flag`` and ``smp`` over the ``testmode`` run at tt
   (period of 16 clocks, ``test_en`` high from 0.11 to 4.3 us). The controller runs in Icarus
   under ngspice and drives the injector and the reset cell through kit buffers. Extracted core,
   ``signoff sim doc/datasheet.toml testmode --corner tt`` at commit 2b35e3e.

When ``test_en`` rises, ``inj_en`` follows after the two-flop synchronizer, and the plates ramp up
to ``vinj``. For the first 16 clocks ``refresh`` and ``hold`` are high too: the keepers set the
injector's series-gate nodes to ``vdd`` while the switch across Mf holds the preamp's loop, so the
charge that the refresh puts on ``in`` is absorbed. The keepers then let go over about 150 ns, the
loop is released 32 clocks after entry, and the first strobe comes one period later. The reset
cell slows the loop's release to 220 to 410 ns so that the switch's own charge makes no visible
pulse. The codes then step
from 0 to 7, one strobe each period, while the sampling switch follows the bunch clock. When
``test_en`` falls, the current period is finished, ``inj_en`` drops, and the plates ramp back to
``vss`` over several microseconds, so the exit makes no pulse.

The plates' ramps make small pulses of the reverse polarity. Entry gives only +14 mV at ``smp``,
because the plates rise while the loop is held. Each strobe's return to ``vinj`` gives about a
quarter of that code's peak (+126 mV after code 7, whose peak is -467 mV), at tt in the run of the
plot. At the shortest period of 16 clocks this tail has not decayed by the next strobe, which starts
up to 42 mV above the idle baseline. At 16 clocks the full-scale code therefore fails the 10% row at
ss_cold, even with each strobe's baseline taken just before it, so a calibration runs at 32 clocks
or more.

Supply rejection
~~~~~~~~~~~~~~~~

The supply is a source of ripple, and a strip chip carries 40 MHz logic on it. The ``supply`` bench
puts AC on the bench's supply source behind its 1 ohm, with the injector idle, and turns
``|smp/vdd|`` into the input charge that 1 mV of ripple looks like, using the 1 MIP peak at 10 pF
from the same deck. The input device's drain sits under an NMOS cascode whose gate is filtered to
``vss``, so the fold node's swing with the supply no longer reaches ``in`` through the input
device's gate-drain capacitance. What the fold still draws enters inside the preamp's loop, which
returns it, and a 45 fF capacitor from ``vdd`` to ``pre`` cancels about half of that.

============  =================  ====================  ==========
Corner        Worst, e per mV    At 40 MHz, e per mV   Worst at
============  =================  ====================  ==========
tt            49.4               43.2                  5.6 MHz
ss_cold       60.0               35.9                  7.1 MHz
ss_hot        51.7               42.0                  4.2 MHz
ff_hot        51.9               50.5                  47 MHz
ff_hot_low    43.8               43.0                  45 MHz
============  =================  ====================  ==========

The figures come from the datasheet run (10 kHz to 100 MHz, extracted core). Before the cascode the
same bench read 2724 e/mV at tt and 2777 e/mV at ff_hot.

.. figure:: img/supply.png

   Equivalent input charge of 1 mV of supply ripple against its frequency at the five corners,
   with the injector idle. From the ``supply`` bench, extracted core, ``make datasheet``.

Power-up
~~~~~~~~

The reset cell ``por`` holds the channel in reset while ``vdd`` is below its trip level or the bias
reference is absent, and for a delay after both are present. During the reset ``loop_rst`` closes
an nfet switch across the feedback transistor Mf, so that ``in`` and ``pre`` come up together at the
input device's level whatever the supply's ramp. A second, later release (``por_n``) resets the
controller, whose ``ready`` output rises three clocks after it. A ``test_en`` that is already high
starts test mode only then. A dip below the falling trip starts both delays again. Once released,
``loop_rst`` sits at ``vss`` and the cell draws only its bias leg.

==============================  ============  ======================  ==============
Figure                          tt            Over the five corners   Limit
==============================  ============  ======================  ==============
Trip, rising                    1.309 V       1.269 to 1.324 V        1.0 to 1.5 V
Trip, falling                   1.212 V       1.171 to 1.225 V        1.05 V or more
Hysteresis                      96 mV         95 to 102 mV            50 mV or more
Delay to the loop's release     48.2 us       42.6 to 74.6 us         20 to 100 us
Then to ``por_n``               56.3 us       49.3 to 84.5 us         30 to 100 us
``loop_rst`` fall, 10 to 90%    415 ns        289 to 494 ns
Current after the release       0.23 uA       0.19 to 0.37 uA         1 uA or less
==============================  ============  ======================  ==============

The figures come from the ``por`` bench in the CI run at 3a7dedb (extracted channel). Ten mismatch
samples at tt put the rising trip at 1.300 to 1.310 V. The bench reads the trip on a slow supply ramp up and
down with the bias on, the delays after a ramp and after the bias is stepped on a settled supply,
and the restart after a 10 us dip to 1.0 V.

The injector's series-gate nodes have no DC path but the leakage of a keeper pfet, so they keep
whatever level the supply's history has left. The controller therefore refreshes them at every
test-mode entry (see Test mode), and code 7 after any supply history matches code 7 from the
operating point. Until the reset releases the controller, a small pfet on ``por_n`` holds
the keepers' gate at vdd, so that the keepers stay off through power-up. The ``startup`` bench takes the slowest settling of ``smp``, ``pre`` against ``in``
and ``vfb`` over five cases, and ``inj_powerup`` fires code 7 after the reset's release in those five and in two more.
Figures from the CI run at 3a7dedb, extracted channel, with start-up counted from the ramp's end or
the bias's arrival:

===================================  ==========  ================  ==========  ====================
Case                                 Start-up    Worst             Code 7      Worst
===================================  ==========  ================  ==========  ====================
Ramp of 1 us, bias along             89 us       119 us (ss_hot)   0.0007%     0.0097% (ss_cold)
Ramp of 200 us, bias along           65 us       79 us (ss_hot)    0.0005%     0.0097% (ss_cold)
Ramp of 1 ms, bias along             73 us       132 us (ss_cold)  0.0003%     0.0100% (ss_cold)
Ramp of 10 ms, bias along            29 us       72 us (ss_cold)   0.0005%     0.0097% (ss_cold)
Bias 100 us after a settled supply   88 us       119 us (ss_hot)   0.0007%     0.0097% (ss_cold)
10 us dip to 1.0 V after power-up                                  0.0005%     0.0097% (ss_cold)
Supply moved from 1.62 to 1.98 V                                   0.0004%     0.0047% (ss_hot)
===================================  ==========  ================  ==========  ====================

The start-up row allows 200 us and the power-up row 1%. Without the reset cell, a 200 us ramp
left ``in`` high for 288 to 1062 us after the ramp, and code 7 fired 200 us after it read 97% low.

Power
~~~~~

Idle power is averaged over the second half of a 1 us transient, because an operating point that
fails in ngspice silently turns into a transient one. The datasheet bench wires the six cells as
the channel does, and feeds each block's ``vdd`` through its own 0 V source. The 10 uA bias
reference comes from ``vdd`` in every bench, so it counts in the supply power. The table comes from
``signoff sim doc/datasheet.toml power_split --corner tt`` at commit 2677435, extracted core.

========================  ==========  ========
Block                     Power (mW)  Share
========================  ==========  ========
``preamp``                1.259       71.7 %
``fbbias``                0.047       2.7 %
``shaper``                0.250       14.2 %
``buffer``                0.180       10.3 %
``injector``              0.001       0.1 %
``por``                   0.0004      0.02 %
bias reference (10 uA)    0.018       1.0 %
Total                     1.755
========================  ==========  ========

The total is taken as the ``power`` bench takes it, from the same source and window.

.. figure:: img/power.png

   Idle supply power by block at tt, from the datasheet bench
   ``benches/datasheet/power_split.sp``, extracted core, run at 2677435.

Layout
------

Every cell is drawn by a Magic Tcl script of its own (``layout/CELL.tcl``) from the kit's device
generators, and every row is simulated from the extracted netlists. The preamp's input device sits
in eight rows with dummy fingers at the row ends, and each row runs on into 14 fingers of its
cascode on the same drain strap. Mf and its eight replica units form a 3 x 3 common centroid with
Mf in the centre, inside a ring of dummies. The shaper's input pair is interdigitated with a dummy
at each end, R1 and R2 are one array of 0.35 x 30 um units with dummy ends, and C2 sits inside the
C1 array. The buffer's sink and its mirror share one row of 10 um fingers. The injector's seven
units share one centroid per bit in the core of a 5 x 5 MIM array with a ring of dummies, and its
switch copies are drawn alike. The reset cell keeps its outputs on one edge, away from its bias
inputs and timer capacitors. ``make layout`` draws the pictures from the GDS.

============  ===================  ==========
Cell          Width x height (um)  Area (um2)
============  ===================  ==========
``preamp``    148.9 x 248.3        36,984
``fbbias``    98.5 x 129.4         12,740
``shaper``    104.9 x 66.9         7,023
``buffer``    64.8 x 25.1          1,625
``injector``  127.1 x 261.9        33,293
``por``       133.7 x 69.5         9,289
Total                              100,954
============  ===================  ==========

The areas are bounding boxes of the GDS that ``make layout`` writes at commit 93a3585. The widest
cell, the preamp, sets the channel's pitch at 148.9 um if the cells are stacked.

.. figure:: img/preamp.png

   Preamp layout.

.. figure:: img/fbbias.png

   Feedback bias layout.

.. figure:: img/shaper.png

   Shaper layout.

.. figure:: img/buffer.png

   Buffer layout.

.. figure:: img/injector.png

   Injector layout.

.. figure:: img/por.png

   Power-on reset layout.

Model
-----

The behavioural model (``pintail/model.py``) follows the signal through the same four parts as
the circuit, and each part is one equation in its docstring:

- the preamp's charge gain, 1/G = C_0 + C_det/A, with a finite open-loop gain A, and its rise,
  a pole that grows with the strip and a slow pole-zero pair from the shaper's input current;
- the feedback transistor in weak inversion, I_f(v) = I_0 (exp(v/V_a) - exp(-v/V_b)), whose
  forward term opens it for a large hit and for leakage in the hit's polarity, and which sets
  the feedback time constant 1/(G g_f);
- the CR-RC shaper, -A_s s tau_1 / ((1 + s tau_1)(1 + s tau_2)(1 + s tau_a)), with a cubic
  compression of its output;
- the buffer's swept static transfer and its output poles.

ENC comes from the preamp's input-referred noise density (series white and 1/f noise across the
total input capacitance, and a parallel term) and the shaper's own output density, through the
model's transfer to the output, divided by the model's peak per electron.

The ``model`` bench fits every parameter from runs of the preamp, the shaper and the buffer
alone at one corner, each loaded by its next stage. The shaper is driven by the preamp's own
recorded 1 MIP step at 1, 5 and 10 times its height. The bench also runs the whole channel with
1 MIP on 10 pF and compares the peaks. The table gives what it printed at each corner in the CI
run at 74f1f47 (extracted core), with the ``.noise`` ENC and the transistor INL of the same run.
At the fast corners the fit returns the two shaper constants in the other order, with the gain
scaled to match, and the model's peak still lies within 0.81% of the transistors'.

==================================  =======  =======  =======  =======  ==========
Figure                              tt       ss_cold  ss_hot   ff_hot   ff_hot_low
==================================  =======  =======  =======  =======  ==========
charge gain at ``pre`` (mV/fC)      2.33     2.08     2.07     2.62     2.60
open-loop gain A                    2268     2371     1822     1910     1458
preamp rise at 10 pF (ns)           1.42     1.44     1.68     1.54     1.66
shaper CR constant tau_1 (ns)       15.8     21.4     22.0     5.45     5.39
shaper RC constant tau_2 (ns)       6.09     6.86     7.37     11.3     11.7
feedback time constant (us)         22.5     39.8     30.3     13.2     13.6
buffer gain                         0.799    0.799    0.790    0.798    0.789
model 1 MIP peak (mV)               49.59    45.27    43.72    52.37    50.20
transistor 1 MIP peak (mV)          49.25    45.02    43.44    51.95    49.77
``peak_err_pct`` (%)                0.69     0.54     0.65     0.81     0.85
model peaking time (ns)             17.35    19.90    21.30    15.50    15.90
model ENC at 5, 10, 20 pF (e)       832,     770,     886,     949,     952,
                                    1174,    1068,    1223,    1360,    1367,
                                    1915     1720     1962     2240     2250
``.noise`` ENC at 10 pF (e)         1182     1071     1225     1374     1380
model INL, 0.25 to 10 MIP (% FS)    0.50     0.07     0.10     1.84     1.69
transistor INL (% FS)               0.67     0.27     0.40     1.74     1.73
==================================  =======  =======  =======  =======  ==========

The model's ENC at 10 pF lies 0.2 to 1.0% below the ``.noise`` estimate of the whole channel. The
model reads the nonlinearity low at the slow corners, where the transistors' INL is itself under
0.5% and comes from effects the model leaves out.

In the pile-up record the peaks fall by up to 4.2% (ss_hot) and then hold. The preamp's output rises
until Mf carries the average current of 3.8 nA, and its steady decay between hits reaches the shaper
as a small offset against the pulse's polarity. There is no pole-zero cancellation, so the offset
stays.

``python -m pintail.model`` (``make model-plots``) draws the plots below from the stored tt set
``pintail/data/model_tt.json``, which ``make model-params`` writes from the model bench.

.. figure:: img/model_response.png

   The model's 1 MIP response at the output for 5, 10 and 20 pF strips, tt set, ``make model-plots``.

.. figure:: img/model_enc.png

   The model's ENC against strip capacitance, tt set, ``make model-plots``. The tester refers its
   ENC limit to the record's test capacitance along this curve.

.. figure:: img/model_pileup.png

   Peak change of 1 MIP hits at 1 MHz over 300 us on a 10 pF strip, tt set, ``make model-plots``.

Tester record format
--------------------

The tester procedure ``pintail/tester.py`` judges one channel from a record of its test mode. The
tester sets the sampling phase at the pulse's peak and writes one line per strobe. A record is a
text file that opens with header lines of the form ``# key = value``, and these keys are required.

====================  ========================================================================
Key                   Meaning
====================  ========================================================================
``die``               name of the die, one word
``vinj``              injection level in volts (0.5 nominal)
``period``            strobe period in bunch clocks (32 or more for calibration)
``test_capacitance``  capacitance on the channel's input in farads (about 1e-12 on a bare wafer)
====================  ========================================================================

Other keys are kept and ignored, a ``#`` line with no ``=`` is a comment, and blank lines are
skipped. Every other line holds three fields: the sample time in seconds, the injection code (0
to 7) and the sampled output in volts. The codes run 0 to 7 and repeat, and consecutive strobes lie
``period`` bunch clocks of 25 ns apart, within half a clock. For example::

    # die = W07-D112
    # vinj = 0.5
    # period = 32
    # test_capacitance = 1e-12
    # time code sample
    6.1750e-07 0 0.63120
    1.4175e-06 1 0.56184

A record that breaks any of these rules (a missing or non-numeric field, a code out of order, a
strobe out of time, a last pass cut short) is refused with its line number, and nothing is
written.

The tester is run with the die's measured injected-charge factor, the actual over the nominal
injected charge from the die's capacitance monitor, either for one record or from a table of
``DIE FACTOR`` lines::

    python -m pintail.tester W07-D112.rec --charge-factor 1.07
    python -m pintail.tester records/*.rec --factor-table factors.txt --json --output results.json

Code k injects k x 10.95 fF x ``vinj`` x factor. Without the factor, a cap-high die would read
its gain 7% high and its ENC 17% low. Peaks are magnitudes from the mean code-0 level, because the
pulses are negative-going. Gain and offset are a least-squares line over the eight code means,
and ENC is the spread of the repeated peaks, pooled over the codes, divided by the gain. A
channel is flagged, with every reason, when:

- its gain lies outside the window of a 10 MIP peak of 0.4 to 0.6 V on a 10 pF strip (10.40 to
  15.60 mV/fC), referred to the test capacitance by the model's peak per charge there over that
  at 10 pF (10.59 to 15.88 mV/fC at 1 pF with the stored tt set);
- its ENC is above 1500 e referred to the test capacitance along the model's ENC curve (805 e at
  1 pF with the stored tt set), because with no strip a fixed 1500 e could never be reached;
- a code's mean lies more than 2% of full scale off the line;
- a code is missing (a step under half the mean step) or does not rise.

The report prints the referred gain window on its gain line. The exit status is 0 for a good
die, 1 for a flagged one and 2 for a record that cannot be read.
A record needs two passes or more for ENC, and a single pass is flagged as "ENC not measured".

The record ``tests/cases/tester/testmode_tt.rec`` comes from the transistor channel under the
controller at tt, with every cell extracted (two passes, period 32, commit 8962deb, generated by
``tests/cases/tester/make_testmode_record.py``). The tester reads it as a good die with a gain of
12.94 mV/fC, an offset of 0.657 V, steps of 66.3 to 74.2 mV and a nonlinearity of 0.78% at code
7. Its transient is noiseless, and the tester reads 28 e of ENC from it. The record taken before
the input cascode (58cdd24) read 223 e, because the code-0 sample after code 7 still carried 1.8 mV
of the plates' return tail at period 32. In the new record the code-0 samples agree within
0.13 mV.
