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

Every figure below names its source and the run that made it. "Extracted core" means that the preamp
and the feedback bias are simulated from their extracted layouts (Magic, capacitance only, rewritten
by ``make pex``) and the shaper, buffer and injector from their schematics, with junction areas and
estimated wire loads. No figure comes from the model yet. The plots and the figures in the text come
from one ``make datasheet`` run started on 2026-12-20, with the circuits of commit 58cdd24 and the
extracted core, called the datasheet run below. The main table's values come from CI.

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
``vdd``, ``vss``                supply     1.62 to 1.98 V
==============================  =========  =========================================================

The test controller (``rtl/pintail_testctl.sv``) has these pins.

=================  =========  ================================================================
Pin                Direction  Function
=================  =========  ================================================================
``clk``            input      bunch clock, 40 MHz
``rst_n``          input      asynchronous reset, active low
``test_en``        input      test mode from the tester, asynchronous to ``clk``
``period[7:0]``    input      bunch clocks per strobe, taken as 16 when lower
``inj_en``         output     injector plates to ``vinj``, one period ahead of the first strobe
``inj_fire[2:0]``  output     bits of the current code, high for the first half of the period
``code[2:0]``      output     current injection code, 0 to 7
``strobe_flag``    output     high for one clock at each strobe
=================  =========  ================================================================

Operating conditions
--------------------

=======================  ==================  ================================================
Condition                Value               Note
=======================  ==================  ================================================
Supply ``vdd``           1.62 to 1.98 V
Temperature              0 to 70 C
Strip capacitance        5 to 20 pF          on ``in``
Strip leakage            see Leakage         the readout polarity only, drawn out of ``in``
Bias reference           10 uA               into ``ibias``
Injection level          0.5 V               on ``vinj``, through 100 ohm in the benches
Bunch clock              40 MHz              ``clk``, and the sampling switch's gate
Test period              16 clocks or more   ``period``
Output load              nfet switch, 1 pF   nfet_01v8_lvt 20/0.15 and a cap_mim_m3_1
=======================  ==================  ================================================

The five corners of the tables are tt (1.80 V, 27 C), ss_cold (1.62 V, 0 C, R and C high), ss_hot
(1.62 V, 70 C, R and C high), ff_hot (1.98 V, 70 C, R and C low) and ff_hot_low (1.62 V, 70 C, R
and C low). Mismatch rows take ten fixed seeds at tt. The short benches were also run at 36
crossings of the ranges, which ``doc/crossings.rst`` lists.

Levels
------

The idle levels below come from the datasheet run (the ``leakage_sweep`` runs without leakage, the
``pulse`` runs at 10 pF and the ``linearity`` runs at 10 MIP). At idle
the feedback transistor carries no current, so ``pre`` sits at the level of ``in``.

==========================  ========  ==========================  ===================
Node                        tt        Over the five corners       Run
==========================  ========  ==========================  ===================
``in`` and ``pre``, idle    0.644 V   0.602 to 0.675 V            ``leakage_sweep``
``smp``, idle               0.650 V   0.610 to 0.660 V            ``pulse``
``smp`` at the 10 MIP peak  0.161 V   0.141 to 0.203 V            ``linearity``
==========================  ========  ==========================  ===================

The sampling switch is an nfet with its gate at ``vdd``, so ``out`` stays in the lower half of
the supply, where the switch keeps its overdrive at ss_cold.

Main table
----------

Every row that CI judges is listed here, with its limit. The values come from the final CI run,
``signoff run`` of ``signoff/pintail.toml`` (analog rows, controller) and ``signoff/core.toml``
(rows on each drawn cell alone), and the entries marked pending are filled from it. "Worst" is
the value nearest to or furthest past the limit over the five corners, or over the ten mismatch
samples for the rows marked (mm). The rows marked (stretch) gate nothing.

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
     - pending
     - pending
     - extracted core
     - CI, pintail
   * - ``peaking_20pf``
     - peaking time after the charge, 20 pF
     - ≤ 25 ns
     - pending
     - pending
     - extracted core
     - CI, pintail
   * - ``residue_50ns``
     - residue 50 ns after the peak, 5 and 20 pF
     - ≤ 40 %
     - pending
     - pending
     - extracted core
     - CI, pintail
   * - ``linearity``
     - deviation from a line, 0.25 to 10 MIP
     - ≤ 2 % FS
     - pending
     - pending
     - extracted core
     - CI, pintail
   * - ``leakage_50na``
     - 1 MIP peak drop with 50 nA in the hit's polarity
     - ≤ 10 %
     - pending
     - pending
     - extracted core
     - CI, pintail
   * - ``inj_fullscale``
     - code 7 against the strip model, before trim
     - ≤ 10 %
     - pending
     - pending
     - extracted core
     - CI, pintail
   * - ``inj_steps``
     - linearity of the eight codes
     - ≤ 2 % FS
     - pending
     - pending
     - extracted core
     - CI, pintail
   * - ``power``
     - supply power, tt only
     - ≤ 1.8 mW
     - pending
     - tt only
     - extracted core
     - CI, pintail
   * - ``hit_1mip_typ``
     - 1 MIP peak at 10 pF, tt only
     - 40 to 60 mV
     - pending
     - tt only
     - extracted core
     - CI, pintail
   * - ``peak_10mip``
     - 10 MIP peak at 10 pF
     - 0.4 to 0.6 V
     - pending
     - pending
     - extracted core
     - CI, pintail
   * - ``testmode``
     - flagged strobes with rising peaks under the controller
     - ≥ 8
     - pending
     - pending
     - extracted core
     - CI, pintail
   * - ``pm_preamp``
     - phase margin of the preamp loop, 5 and 20 pF
     - ≥ 60 deg
     - pending
     - pending
     - extracted core
     - CI, pintail
   * - ``pm_shaper``
     - phase margin of the shaper loop
     - ≥ 60 deg
     - pending
     - pending
     - extracted core
     - CI, pintail
   * - ``startup``
     - replica bias and baseline settled after the supply ramp
     - ≤ 200 us
     - pending
     - pending
     - extracted core
     - CI, pintail
   * - ``linearity_mm``
     - linearity (mm)
     - ≤ 2 % FS
     -
     - pending
     - extracted core
     - CI, pintail
   * - ``peak_10mip_mm``
     - 10 MIP peak (mm)
     - 0.4 to 0.6 V
     -
     - pending
     - extracted core
     - CI, pintail
   * - ``leakage_50na_mm``
     - leakage row (mm)
     - ≤ 10 %
     -
     - pending
     - extracted core
     - CI, pintail
   * - ``inj_fullscale_mm``
     - full-scale injection (mm)
     - ≤ 10 %
     -
     - pending
     - extracted core
     - CI, pintail
   * - ``inj_steps_mm``
     - injection code linearity (mm)
     - ≤ 2 % FS
     -
     - pending
     - extracted core
     - CI, pintail
   * - ``model_agreement``
     - model against the transistors, 1 MIP peak
     - ≤ 5 %
     - pending
     - pending
     - model and extracted core
     - CI, pintail
   * - ``ctl_bench``
     - failures of the self-checking controller bench
     - 0
     - pending
     - one run
     - RTL, Icarus
     - CI, pintail
   * - ``ctl_reset``
     - controller outputs unknown after reset
     - 0
     - pending
     - one run
     - RTL, Icarus
     - CI, pintail
   * - ``ctl_reset_idle``
     - controller outputs not idle while reset is held
     - 0
     - pending
     - one run
     - RTL, Icarus
     - CI, pintail
   * - ``ctl_route``
     - routing violations of the controller
     - 0
     - pending
     - one run
     - routed layout, OpenROAD
     - CI, pintail
   * - ``ctl_setup_slow``
     - setup slack, slow corner, 5% derate
     - ≥ 0 ns
     - pending
     - one run
     - routed layout, OpenROAD
     - CI, pintail
   * - ``ctl_hold_slow``
     - hold slack, slow corner, 5% derate
     - ≥ 0 ns
     - pending
     - one run
     - routed layout, OpenROAD
     - CI, pintail
   * - ``ctl_setup_fast``
     - setup slack, fast corner, 5% derate
     - ≥ 0 ns
     - pending
     - one run
     - routed layout, OpenROAD
     - CI, pintail
   * - ``ctl_hold_fast``
     - hold slack, fast corner, 5% derate
     - ≥ 0 ns
     - pending
     - one run
     - routed layout, OpenROAD
     - CI, pintail
   * - ``vfb_min``
     - gate of the feedback transistor at idle
     - ≥ 0.1 V
     - pending
     - pending
     - extracted core
     - CI, pintail
   * - ``stray_pulse``
     - largest hit-polarity pulse outside a strobe
     - ≤ 0.25 MIP
     - pending
     - pending
     - extracted core
     - CI, pintail
   * - ``preamp_resistor_noise``
     - share of the preamp's poly resistors in the noise at 10 pF
     - ≥ 1 %
     - pending
     - pending
     - extracted core
     - CI, pintail
   * - ``preamp_charge_gain``
     - charge gain at ``pre``, preamp alone
     - 1.8 to 2.9 mV/fC
     - pending
     - pending
     - extracted cell
     - CI, core
   * - ``fbbias_vfb``
     - ``vfb`` at idle, feedback bias alone
     - ≥ 0.1 V
     - pending
     - pending
     - extracted cell
     - CI, core
   * - ``enc_slope`` (stretch)
     - ENC slope from 5 to 20 pF
     - ≤ 60 e/pF
     - pending
     - pending
     - extracted core
     - CI, pintail
   * - ``pileup`` (stretch)
     - largest peak change, 1 MIP at 1 MHz for 300 us
     - ≤ 5 %
     - pending
     - pending
     - model
     - CI, pintail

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
tt            2.87 %           258 nA (250, 300)            -0.74 nA (-0.7, -1)
ss_cold       5.10 %           136 nA (100, 150)            -0.44 nA (-0.3, -0.5)
ss_hot        5.07 %           136 nA (100, 150)            -0.55 nA (-0.5, -0.7)
ff_hot        2.25 %           336 nA (300, 400)            -1.08 nA (-1, -1.5)
ff_hot_low    3.69 %           217 nA (200, 250)            -1.08 nA (-1, -1.5)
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
capacitor corner only in part. In the datasheet run the code-7 peak lies within 4.7% of the strip
model's at every corner (ff_hot_low is the furthest).

Test mode
~~~~~~~~~

.. figure:: img/testmode.png

   The sampling clock, ``inj_en``, ``strobe_flag`` and ``smp`` over the ``testmode`` run at tt
   (period of 16 clocks, ``test_en`` high from 0.11 to 3.5 us). The controller runs in Icarus
   under ngspice and drives the injector through kit buffers. Extracted core, ``make datasheet``.

When ``test_en`` rises, ``inj_en`` follows after the two-flop synchronizer, and the first strobe
comes one period later, once the injector plates have ramped up to ``vinj``. The codes then step
from 0 to 7, one strobe each period, while the sampling switch follows the bunch clock. When
``test_en`` falls, the current period is finished, ``inj_en`` drops, and the plates ramp back to
``vss`` over several microseconds, so the exit makes no pulse.

The plates' ramps make small pulses of the reverse polarity. Entry gives +133 mV at ``smp``, and
each strobe's return to ``vinj`` gives about a quarter of that code's peak (+132 mV after code 7,
whose peak is -466 mV), at tt in the datasheet run. At the shortest period of 16 clocks this tail
has not decayed by the next strobe, which starts up to 24 mV above the idle baseline. A tester
should therefore take each strobe's baseline just before the strobe, as the ``testmode`` bench
does, or use a longer period.

Power
~~~~~

Idle power is averaged over the second half of a 1 us transient, because an operating point that
fails in ngspice silently turns into a transient one. The datasheet bench wires the five cells as
the channel does, and feeds each block's ``vdd`` through its own 0 V source. The 10 uA bias
reference comes from ``vdd`` in every bench, so it counts in the supply power. The table comes from
the datasheet run at tt.

========================  ==========  ========
Block                     Power (mW)  Share
========================  ==========  ========
``preamp``                1.267       71.8 %
``fbbias``                0.047       2.7 %
``shaper``                0.250       14.2 %
``buffer``                0.181       10.3 %
``injector``              0.001       0.1 %
bias reference (10 uA)    0.018       1.0 %
Total                     1.764
========================  ==========  ========

The total is taken as the ``power`` bench takes it, from the same source and window.

.. figure:: img/power.png

   Idle supply power by block at tt, from the datasheet bench
   ``benches/datasheet/power_split.sp``, extracted core, ``make datasheet``.

Layout
------

The preamp and the feedback bias are drawn by Magic Tcl scripts (``layout/preamp.tcl``,
``layout/fbbias.tcl``). The input device sits in eight rows with dummy fingers at the row ends.
The feedback transistor Mf and its eight replica units form a 3 x 3 common centroid with Mf in
the centre, inside a ring of dummies. ``make layout`` draws the pictures from the GDS.

==========  ==========  ====================================================
Cell        Area (um2)  Source
==========  ==========  ====================================================
``preamp``  pending     drawn layout, ``signoff run signoff/core.toml`` (CI)
``fbbias``  pending     drawn layout, ``signoff run signoff/core.toml`` (CI)
==========  ==========  ====================================================

.. figure:: img/preamp.png

   Preamp layout.

.. figure:: img/fbbias.png

   Feedback bias layout.

Tester record format
--------------------

This section is not written yet. It will describe the injection records that the tester
procedure in ``pintail/tester.py`` reads, its fit of gain and offset, its ENC estimate from the
spread of the peaks, and what makes it flag a channel.
