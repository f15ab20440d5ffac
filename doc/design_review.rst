Design review
=============

The channel plan was reviewed before any circuit was drawn, and a second set of cases was raised
later from the plan and the specification alone. Each row gives the failing case, how serious it is,
what the design does about it, and the bench or test that shows it. Rows 1 to 13 come from the first
review, and rows R1 to R3 from the second, whose cases were found by reading alone and were then run
where a circuit or the logic existed. Rows C1 to C5 come from runs of the first channel at five
corners, and rows P1 to P5 from the review of the plan for the drawn core, the model and the tester.
Rows S1 to S5 come from the review of the plan for start-up, supply rejection and the whole channel
drawn, and rows D1 to D8 from runs of the
drawn core from a supply ramp and with ripple on the supply, and from a reading of its documents.
Rows PO1 to PO5 come from runs of the drawn core from slower supply ramps and from the review of the
plan for the power-on reset. Row OI1 comes from the review's run of ``stability`` below 5 pF on the
extracted preamp. Rows W1 to W6 come from runs of the channel as its last four cells were drawn.
Row L1 comes from the linearity row on a 5 pF strip, and row T1 from a reading of the datasheet's
operating conditions.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - With a long feedback unit and ``in`` near 0.5 V the gate of Mf would have to sit below vss.
       The kit gives 0.74 to 0.85 V at ``in`` and 0.50 to 0.69 V of Vsg at 1 nA for a 4/0.5 pfet.
     - serious
     - Short input device, Mf and Mr units of about 4/0.5, ``vfb`` kept between 0.15 and 0.3 V.
     - ``startup`` prints ``vfb_min_v``; project row ``vfb_min`` (0.1 V or more, every corner)
   * - 2
     - A transmission gate at a 0.8 V output baseline has a dead band at ss_cold and 1.62 V, which
       slows the sampling switch and breaks the peaking row.
     - serious
     - ``out`` idles at or below 0.65 V from a native follower, and the switch is one
       nfet_01v8_lvt of W/L 20/0.15.
     - ``peaking_20pf`` and ``peak_10mip`` at ss_cold
   * - 3
     - Plate moves other than the strobe's fall made large pulses of either sign: entry, exit,
       strobe return, and an asynchronous reset.
     - serious
     - ``inj_en`` leads the first strobe by a period, a falling ``test_en`` finishes the period,
       and every other plate move is a slow ramp (3 us on exit, see R2).
     - ``testmode`` with entry and exit, project row ``stray_pulse``
   * - 4
     - The full-scale injection misses 10% at the capacitor corners, because an 11 fF MIM unit
       moves by +20.7 and -18.1% while Cf cancels.
     - serious
     - Each unit is a MIM in series with an nfet gate capacitor, which moves the other way with the
       oxide, so the MIM carries about 0.3 of the spread (attempt 2 in
       ``doc/attempts/inj_fullscale.rst``).
     - ``injection`` at every corner
   * - 5
     - Peaking at 20 pF misses at the slow corners with 11 ns shaping, because the preamp rise and
       the output pole do not scale with R and C.
     - serious
     - Shaping of about 9 ns at tt and a peaking budget taken as a sum.
     - ``peaking_20pf`` at ss_hot and ss_cold
   * - 6
     - The preamp has 45 to 60 degrees of margin at 5 pF with a 50 uA cascode branch.
     - serious
     - About 130 uA in the cascode branch and a small folding node.
     - ``pm_preamp`` at 5 and 20 pF, every corner
   * - 7
     - The noise budget left out the input device's 1/f noise and the shaper's input resistor.
     - minor
     - Budget of about 1300 e; the 60 e/pF stretch row is expected to stay unmet.
     - ``noise`` at every corner
   * - 8
     - The conversion gain was centred low.
     - minor
     - Gain defined from charge to the peak at the sampling capacitor, centred at 0.49 to 0.50 V
       for 10 MIP at tt.
     - ``peak_10mip`` at every corner and under mismatch
   * - 9
     - The linearity and leakage estimates used the wrong decay time.
     - minor
     - Estimates corrected; the rows still close.
     - ``linearity``, ``leakage``
   * - 10
     - The CPU budget was low for ``startup`` past 200 us.
     - minor
     - Coarse step after the ramp; measured run times kept in the README.
     - whole CI run
   * - 11
     - The replica of ``in`` ran at another Vds than the input device.
     - minor
     - The replica is cascoded to the input device's drain voltage.
     - ``vfb_min``, ``leakage_50na_mm``
   * - 12
     - An asynchronous ``test_en`` could load a half-changed ``period``.
     - minor
     - Two-flop synchronizer, ``period`` sampled on the synchronized edge.
     - ``ctl_bench``, with ``test_en`` edges at five phases of the clock
   * - 13
     - If ``pre`` powers up below ``in``, Mf recovers at about 1 nA, which takes about 200 us.
     - minor
     - ``pre`` comes up at or above ``in``.
     - ``startup`` at every corner
   * - R1
     - The tester calibrates gain with the injector as its only charge reference. On a cap-high
       die code 7 injects about 12 MIP while Cf lowers the gain by 11.5%, so the fitted gain reads
       7% high and ENC 17% low, and a 1700 e channel passes a 1500 e limit.
     - serious
     - The tester takes a measured injected-charge factor for each die (``--charge-factor`` or a
       factor table) and applies it to the charge of every code, so gain and ENC are both right.
     - ``tests/test_tester.py``: dies with +20% and -20% charge error, judged right with their
       factor and misjudged without it
   * - R2
     - A 100 ns plate fall when test mode ends draws up to 38.4 fC out of ``in`` in the hit's
       polarity and makes a pulse of about 2.5 MIP with no strobe flag.
     - serious
     - The exit fall lasts 5.6 us or more at every corner (schematic, plate testbench of the
       injector alone), and ``testmode`` prints ``stray_mip``, the largest hit-polarity pulse
       outside any strobe in the sampled output.
     - project row ``stray_pulse`` (0.25 MIP or less, every corner)
   * - R3
     - ``test_en`` raised again during the final period of a run with a long ``period`` has no
       defined result, and one reading stops test mode with ``test_en`` high.
     - serious
     - The old period is finished and ``inj_en`` drops. If the synchronized ``test_en`` is then
       high, ``period`` is sampled and the run restarts from code 0 with a full lead period.
     - ``ctl_bench`` runs the case (period 255, fall at count 20, period 16, rise at count 60)
   * - C1
     - At ff_hot_low (1.62 V), 50 nA of leakage lowered the 1 MIP peak by 13.2%. ``pre`` rose
       0.14 V and squeezed the PMOS cascode into triode, while the source M2 kept 0.3 V to spare.
     - serious
     - ``vcp`` comes from one cascode finger (lvt 5/0.35) at the cascode's current per finger over a
       78 um res_high_po, so the cascode's headroom tracks its own Vsg and M2's tracks the Rs2 drop.
     - ``leakage_50na`` at ff_hot_low, and the crossings at 1.62 V
   * - C2
     - ENC at 10 pF was 1458 e at ff_hot_low on the schematic, too close to 1500 e for the
       extracted core.
     - serious
     - 50 uA moved from the cascode branch into the input device, and the input widened to
       840/0.25 for its 1/f noise. The shaper's gain, raised for the extracted core, also lowers
       the later stages' share.
     - ``enc_10pf`` at every corner, on the extracted core
   * - C3
     - ``res_high_po_0p35`` was taken to be behavioural and silent in ``.noise``. That holds for the
       kit's older ``sky130.lib.spice`` model set only. In the set that signoff simulates with it
       wraps ``res_high_po`` at w = 0.35, with the same resistance and noise.
     - none (the case does not arise under signoff)
     - The schematics use ``res_high_po`` at W = 0.35, and ``pintail.pex`` writes each extracted
       fixed-width resistor in that form. Both are normalisations that move no figure.
     - project row ``preamp_resistor_noise`` (1% or more of the output noise at 10 pF) as a guard,
       and the tests of ``pintail.pex``
   * - C4
     - ``vrep`` sat 13 to 14 mV above ``in``, so Mf conducted about 1.5 times less than a replica
       unit.
     - minor
     - The replica device runs at the input device's current density (three 2.5 um fingers and a
       4.8 um source), and the nA mirror's ratio is 1:18 to keep Mf's conductance.
     - ``startup`` prints ``vrep_offset_mv`` at every corner
   * - C5
     - Two causes were open: the 16% injection excess of the first preamp, and corner figures of
       ``inj_fullscale`` 2 to 3% inside the MIM analysis.
     - minor
     - The excess is coupling of the injector's fire into the shared ``vbp`` through an unfiltered
       preamp source. The corner gap is the channel's gain at 12 MIP and 8.2 MIP against 10 MIP.
       Both are shown in ``doc/attempts/inj_fullscale.rst``.
     - ``injection`` at every corner
   * - P1
     - A drawn 0.35 um high-po resistor was expected to extract as a silent ``res_high_po_0p35``,
       so that the extracted ENC would read about 3% low. Under signoff's model set the extracted
       resistor makes the same noise as ``res_high_po`` (see C3), so the case does not arise.
     - none (corrected)
     - As C3. The drawn cells are simulated from ``build/pex``, which ``make pex`` writes from
       Magic's extraction, with the resistors in the schematic's form and the fingers merged.
     - project row ``preamp_resistor_noise`` on the extracted core
   * - P2
     - A circuit fault planted in the preamp's or the feedback bias's schematic moves no figure once
       they are drawn, because the channel simulates their extracted netlists and kind models runs
       no LVS.
     - serious
     - The circuit faults are planted in the shaper's schematic, which is still simulated as drawn
       in xschem: ``shaper_r2_short`` (half of R2 cut off) and ``shaper_filter_cap`` (the
       reference filter's capacitor a hundred times too small). The drawn cells carry the layout
       fault ``mf_well_vdd`` instead.
     - each fault caught in ``signoff run`` (``hit_1mip_typ``, ``model_enc_10pf``, and LVS in
       ``signoff/core.toml``)
   * - P3
     - One device per finger makes the extracted channel about four times larger, and CI could pass
       30 minutes.
     - serious
     - ``pintail.pex --merge`` joins the fingers of each device into one instance with the width
       summed and ``nf`` kept, never ``m``.
     - measured CI time in the README
   * - P4
     - The crossings left out the passives against the transistors and the injector's ramps.
     - serious
     - ``make crossings`` runs ``pulse``, ``leakage``, ``startup``, ``injection``, ``por`` and
       ``linearity`` at 36 crossings, among them ss with R and C low and ff with R and C high.
     - ``doc/crossings.rst``
   * - P5
     - The tester's ENC cannot be tested on a transistor record: the test-mode bench gives one
       noiseless strobe per code, the pulses are negative-going, and a fixed 1500 e flag never
       fires at a wafer test with no strip (about 500 e).
     - serious
     - The tester reads peaks as magnitudes from the code-0 level, takes the test capacitance from
       the record's header, and refers the 1500 e limit to it through the model's ENC against
       capacitance. Its transistor record runs two passes of the eight codes, with its expected
       gain, offset and steps stated.
     - ``tests/test_tester.py`` (seeded model records, a 1 pF record flagged where the same spread
       at 10 pF is not, and the transistor record ``tests/cases/tester/testmode_tt.rec``)
   * - S1
     - A switch that holds the injector's series-gate nodes at vdd while the plates idle ties
       7 x 36.6 fF of MIM from vdd to ``in``, so ``pre`` follows vdd by about 0.6. Closing it only
       in test mode lifts the nodes 1.1 V at the first entry, about 280 fC on ``in`` in the
       non-hit polarity and 280 us dead.
     - serious
     - The nodes are set during start-up only. A start-up timer holds each keeper pfet on while the
       supply comes up and turns it off 35 to 50 us after the ramp, so from then on each node has
       only the keeper's leakage, as the operating point has it. Test-mode entry moves nothing.
     - ``inj_powerup``, and ``supply_rejection`` with the injector in its data-taking state
   * - S2
     - A biased pfet pull-up on those nodes conducts backwards when test-mode entry lifts them
       0.15 V above its bias, and returns about 27 fC in the hit polarity within a few hundred ns.
     - serious
     - No biased pull is left on the nodes after start-up. The keeper is off, with its gate at vdd,
       and conducts leakage only, in either direction.
     - ``stray_pulse`` and ``testmode`` at every corner
   * - S3
     - Falling back to MIM-only units would miss ``inj_fullscale`` again (19.5% at the capacitor
       corners) after it was met.
     - serious
     - The series-gate units stay. The power-up row is met, so no fallback arose.
     - ``injection`` and ``inj_powerup`` at every corner
   * - S4
     - Drawing C1 and C2 from one unit and R1 and R2 from one unit would undo the shaper's gain
       trim (about -7%, 10 MIP at ss_hot near 0.41 V and below 0.4 V at the R-low, C-high
       crossing). C2 is only about 31 fF, so each fF from ``sh`` to ``sum`` costs 1.6% of gain.
     - serious
     - R1 and R2 at one width in one array with dummy ends, each unit as long as the schematic has
       it; C2 at its own size inside the C1 array; ``sum`` couples 0.27 fF of wiring to ``fb`` and
       none to ``sh``. Gain and peaking were checked on the first extraction, which led to W1.
     - ``linearity`` (``peak_10mip``) and ``pulse`` (``peaking_20pf``) at ss_hot, the crossings,
       cell row ``shaper_gain``
   * - S5
     - A vss-referenced fold was rejected as integrating M2's ripple current on Cf, but that
       current enters inside the loop and is returned by it. The NMOS-cascode option leaves the
       fold's capacitance to ground as a path, and moves M1's Vds from 1.1 to 0.3 V, so the
       replica must follow or ``vrep`` walks off ``in``.
     - serious
     - NMOS cascode MC (140 um in 1.25/0.35 fingers, gate on the vss-filtered ``vcnf``), with the
       replica cascode MRC at the same density. Of the fold's residual path about half is returned
       by Ccomp (45 fF from vdd to ``pre``), and M2's gate filter got two more units against its
       wiring to vss.
     - ``supply`` (``supply_rejection``, and ``fold`` and ``pre`` at 40 MHz), ``startup``
       (``vrep_offset_mv``)
   * - D1
     - After a supply ramp from zero the injector's series-gate nodes sat 1.0 to 1.3 V below vdd
       for milliseconds, so code 7 read 65 to 71% low against code 7 from the operating point.
       Every bench started from the operating point, which puts the nodes at vdd.
     - serious
     - First the keeper timer of S1, which ramps slower than 100 us still defeated. The nodes are
       now refreshed at every test-mode entry (PO1).
     - ``inj_powerup`` (project row, 1% or less, every corner)
   * - D2
     - 1 mV of supply ripple at 10 to 16 MHz was 2700 to 2800 e at the output. ``fold`` followed
       vdd by 0.84 and the input device's gate-drain capacitance put it on ``in``.
     - serious
     - As S5.
     - ``supply`` (project row ``supply_rejection``, 250 e/mV or less, every corner)
   * - D3
     - The README, the datasheet, a design note, review rows C3 and P1 and ``pintail.pex`` said
       that the fixed-width high-po resistor is silent in ``.noise``. Under signoff's model set it
       makes the same noise as ``res_high_po``.
     - minor
     - The statements say what is true. The rewrite in ``pintail.pex`` stays as a normalisation
       that moves no figure.
     - ``preamp_resistor_noise`` as a guard, ``tests/test_pex.py``
   * - D4
     - The buffer's sink was one 270 um finger and its mirror one 30 um finger, beyond the kit's
       bins of 100 um a finger, so the model extrapolated (1.3 to 2.2% more current than 27
       separate 10 um devices).
     - minor
     - The sink is 27 fingers of 10 um and its mirror 3 of 10 um.
     - ``pulse``, ``linearity`` and ``power`` at every corner
   * - D5
     - The tester referred its ENC limit to the record's test capacitance but judged the gain
       against the 10 pF window, so a 1 pF record read 1.8 to 3.6% more gain than the same channel
       on 10 pF.
     - minor
     - The gain window is scaled by the model's peak per charge at the test capacitance over
       that at 10 pF (10.59 to 15.88 mV/fC at 1 pF with the stored tt set).
     - ``tests/test_tester.py``: 1 pF records just inside and just outside both edges
   * - D6
     - The replica amplifier (MR1 to MR5 with CR) is a third feedback loop, and its margin was
       not shown.
     - minor
     - The ``pm_replica`` bench opens the loop at MR1's gate in the netlist that signoff
       supplies (the extracted one in CI) and injects both ways. The loop has one dominant pole
       at ``vrep`` and about 85 degrees of margin.
     - ``pm_replica`` (project row, 60 degrees or more, every corner)
   * - D7
     - The stretch row ``enc_slope`` is missed at every corner but was not in the pending list.
     - minor
     - It is listed in ``signoff/pending`` with its best figure and reason.
     - ``noise``, printed in every run
   * - D8
     - The operating point of the ``.noise`` analysis did not converge in ngspice's default 100
       iterations at ff_hot and ss_hot once the keepers had their timer. ngspice then fell back to
       a transient op, and ENC read up to 9% high (1339 e against 1225 e at ss_hot, and 1429 e
       against 1223 e from the model).
     - serious
     - ``signoff/pintail.toml`` gives every bench 1000 iterations (``[spice] options``), and no
       run of the CI falls back.
     - ``noise`` and ``model`` at every corner; signoff notes any bench whose operating point fell
       back
   * - PO1
     - A 10 ms ramp to 1.62 V at ss_cold passes the trip at 0.16 V/ms, so keepers released at the
       trip plus a delay leave the injector's series-gate nodes 0.1 to 0.4 V below vdd. A supply
       moved from 1.62 to 1.98 V after power-up leaves them 0.36 V low the same way (code 7 0.9%
       low at tt, 1.1% at ss_cold).
     - serious
     - The keeper timer is gone. The controller refreshes the nodes at every test-mode entry: the
       keepers pull them to vdd for 16 clocks while the preamp's loop is held, and are let go
       slowly before the hold ends. Whatever the supply did before, each entry starts from the
       same nodes.
     - ``inj_powerup`` over ramps of 1 us to 10 ms, a late bias, a dip to 1.0 V and a step from 1.62 to 1.98 V
       (project row, 1% or less, every corner)
   * - PO2
     - Nothing kept test mode out of the reset. A tester raising ``test_en`` early fired strobes
       while the preamp was held, and the controller's flops powered up at random until ``rst_n``
       was pulsed.
     - serious
     - The reset cell's second release (``por_n``) resets the controller beside ``rst_n``,
       through a two-flop reset synchronizer. ``ready`` rises three clocks after the release, and
       a ``test_en`` held high through power-up starts test mode after it.
     - ``ctl_bench`` (``test_en`` high through the reset, ``por_n`` pulses), ``ctl_reset``
       (``por_n`` held low), ``inj_powerup`` (code 7 only after ``por_n``)
   * - PO3
     - At a 20 ns step the ramps would add about 12 ms of simulated time to ``startup`` and
       ``inj_powerup``, 10 to 20 minutes a corner.
     - serious
     - The long cases step at up to 1 us, and ``inj_powerup`` takes 1 ns marks only from 60 ns
       before each fire.
     - run times in the README
   * - PO4
     - Pulling ``vfb`` to vss does not make Mf a switch: its Vsg is then only V(``in``), and a lifted
       ``in`` takes about 15 us to come back at 20 pF.
     - moderate
     - An nfet switch (4/0.15) across Mf in the feedback bias cell, closed by ``loop_rst`` while
       the reset or the controller's hold is on. ``vfb`` is not touched.
     - ``startup`` over the ramps
   * - PO5
     - With a 200 us ramp and the bias ramped along, ``pre`` sat at vss and ``in`` stayed high for
       288 to 1062 us after the ramp, and code 7 fired 200 us after it read 97% low.
     - serious
     - The reset cell holds the switch across Mf closed while vdd is below its trip (1.26 to
       1.31 V) or the bias is absent, and for 39 to 69 us after both are there.
     - ``startup`` over ramps of 1 us, 200 us, 1 ms and 10 ms and a late bias (200 us or less,
       every corner), ``por`` rows
   * - OI1
     - With no strip (wafer test, an unbonded strip) the preamp's loop crossed over at 370 to 430
       MHz, above the fold's pole (about 330 MHz at tt), and kept 24.9 to 29.4 degrees at 0 pF and
       36.6 to 40.8 at 1 pF, the tester's test capacitance. A probe's or a bond's inductance had
       no room left.
     - serious
     - A 295 fF bypass from the fold to ``pre`` across the output cascode M3, and M2 with its
       reference MP0 at 4.5/0.5, which takes about 100 fF off the fold and keeps the supply
       rejection (design note "An open input").
     - ``stability`` at 0 and 1 pF (project row ``pm_preamp_open``, 45 degrees or more, every
       corner) and at 5 and 20 pF (``pm_preamp``); planted fault ``fold_bypass_small``; the
       datasheet's sweep from 0 to 20 pF
   * - W1
     - With the shaper extracted, peaking at 20 pF and ss_hot read 25.04 ns, and 25.35 ns with the
       buffer drawn too. The kit extraction's capacitance between each MIM unit's plates adds 5%
       to C1 and C2, and the wiring on ``sum``, ``sh`` and ``fb`` slows the OTA.
     - serious
     - R1 and R2 units at 30 um instead of 33, and C2 at 3.6 um instead of 3.9, which shortens both
       time constants and keeps the gain (design note "Shaper peaking at its first extraction").
     - ``pulse`` at ss_hot, ``linearity`` at ss_hot and ff_hot, the crossings
   * - W2
     - The buffer's output coupled 20.9 fF to its sink's gate, which cost 1.1% of the peak.
     - minor
     - The gate strap runs over the top gate bars only (19.2 fF, most of it the generator's own
       gate edges).
     - ``pulse``, cell row ``buffer_gain``
   * - W3
     - The first drawn injector ran its strobe tracks beside ``vbn`` and ``vbp``, and code 7 read
       10.2% low.
     - serious
     - Bias and reference tracks between a vdd and a vss track, with supply shields.
     - ``injection`` (``inj_fullscale``, ``inj_steps``), cell row ``injector_q7``
   * - W4
     - The injector's ramp and hold nets carry three to twelve times their devices' capacitance in
       wiring. A plate fired in one period had not returned by the next, and ``testmode`` counted 5
       good strobes of 8.
     - serious
     - Ramp source Mup at 0.42/4 and hold limiter Mholdlim at 0.42/0.3, sized for the drawn nets.
     - ``testmode`` (``strobes_ok``, ``stray_pulse``)
   * - W5
     - The injector's plates coupled 13 to 25 fF to vdd and 8 to 9 fF to ``vkeep``. They were
       lifted at power-up and settled after the loop's release (219 us of start-up at ss_hot with
       the bias late), and passed supply ripple to ``in`` (141 e/mV at ff_hot).
     - serious
     - Plates beside vss or another plate in every track run, ``vkeep`` beside the supplies only.
     - ``startup``, ``supply``, ``inj_powerup``
   * - W6
     - Before the bias arrived, the floating keeper gate let the keepers set the series-gate nodes
       at vdd. ``in`` rising to its level then lifted them 0.34 V above vdd, and their leak back
       held ``pre`` off ``in``: start-up with the bias late read up to 261 us at the 70 C
       crossings.
     - serious
     - A pfet on ``por_n`` holds the keepers' gate at vdd until the reset releases the
       controller.
     - ``startup`` at the corners and the crossings, ``inj_powerup``
   * - L1
     - On a 5 pF strip at ff_hot, 10 MIP took ``sh`` to 0.13 V, below the OTA's range: 2.53%
       linearity.
     - serious
     - A longer reference diode lifts ``sh``'s idle; ten follower units; a longer RF.
     - ``linearity_strips``
   * - T1
     - The datasheet gave 16 clocks as a calibration period, where code 7 fails the 10% row at
       ss_cold, and did not state the hit's shape.
     - minor
     - Calibration at 32 clocks or more; the strip model's pulse stated.
     - The datasheet's Operating conditions
