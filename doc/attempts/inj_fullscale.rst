Full-scale injection against the strip model
============================================

The specification asks that, before trim, the peak from the full-scale injection code lies within
10% of the peak that the strip model gives for the same nominal charge, at every corner. This page
keeps the analysis of that row and the attempts made to meet it.

Analysis
--------

Code 7 injects seven unit capacitors times the step at ``vinj``. The strip model delivers the
nominal charge of that code (seven nominal units times 0.5 V) as a current pulse. Both charges pass
through the same preamp, so Cf and every later gain cancel, and the ratio of the two peaks is the
ratio of the real unit capacitance to its nominal value. The kit's cap_mim_m3_1 model is
``C = Ca (W + dW) (L + dW)`` with Ca = 2 fF/um2 and dW = 0.15 um at the nominal corner. At the
capacitor-high corner Ca rises by 11.5% and dW by 95 nm, and at capacitor-low both fall by about as
much. For a square unit of side a the spread is therefore

* high: 1.115 ((a + 0.245) / (a + 0.15))^2 - 1
* low: 0.89 ((a + 0.055) / (a + 0.15))^2 - 1

which for a 2.19 um unit (10.95 fF) is +20.7% and -18.1%. Even an infinitely large unit keeps
+11.5% and -11%, so no MIM unit size meets 10% at the capacitor corners. A different ``vinj``
scales both the code's charge and its nominal value, so it moves neither figure. The corners that
carry the capacitor extremes are ss_cold, ss_hot (high), ff_hot and ff_hot_low (low).

The kit's corner files show that no other capacitor helps in parallel. At capacitor-high every
vpp finger capacitor rises by 11.5 to 30% and at capacitor-low falls by 11.5 to 55%, and the poly
and metal resistors move up with R high, which our locked corners pair with C high. The only
capacitance that moves the other way is the MOS gate, which follows the transistor corner through
the oxide thickness (4.148 nm, +0.148 nm at ss and -0.148 nm at ff, about -3.5% and +3.7% of Cox).
Placed in series with a MIM unit, a gate capacitance ``Cg`` gives a unit of
``Cm Cg / (Cm + Cg)``, whose relative change is a weighted sum of the two:

    dC/C = Cg / (Cm + Cg) * dCm/Cm + Cm / (Cm + Cg) * dCg/Cg

With ``Cm`` about 2.3 times ``Cg`` the MIM's weight is 0.3, so the unit moves by about
0.3 x 20.7 - 0.7 x 3.5 = +3.8% and 0.3 x (-18.1) + 0.7 x 3.7 = -2.8%. Note that this stays inside
10% even on a die where the MIM and the transistors sit at opposite corners
(0.3 x 20.7 + 0.7 x 3.7 = 8.8%). The larger-unit idea with a divided ``vinj`` was not tried,
because it cannot pass 11.5% and it adds capacitance on ``in``.

Attempt 1: 2.19 um units at 0.5 V
---------------------------------

Seven separate 2.19 x 2.19 um units (1-2-4), ``vinj`` = 0.5 V from the bench, strip charge of
7 x 10.95 fF x 0.5 V. Figures from the schematic at commit e8a2b7d, each from
``signoff sim signoff/pintail.toml injection --corner C --samples 0``:

============  ==================  =================  =================
Corner        Full scale (%)      Steps (% FS)       Capacitor corner
============  ==================  =================  =================
tt            0.51                0.66               nominal
ss_cold       19.52               0.86               high
ss_hot        18.80               1.22               high
ff_hot        15.49               0.52               low
ff_hot_low    15.63               0.53               low
============  ==================  =================  =================

Ten mismatch samples at tt give 0.29 to 0.74% (full scale) and 0.52 to 0.71% FS (steps). The row
is missed at the four capacitor corners, as the analysis predicts.

Attempt 2: MIM units in series with gate capacitors
---------------------------------------------------

Every unit is a 4.12 x 4.12 um MIM (36.6 fF) whose top plate stays on ``in`` and whose bottom plate
drives the gate of an nfet_01v8 of W/L 1.42/1.4. Source and drain of that nfet sit on the switched
plate, so the plates, switches and ramps are unchanged. The gate node idles near ``vdd`` and the
plate between 0 and 0.5 V, so the nfet is in strong inversion over the whole swing and its
capacitance is close to Cox. Each gate node has a keeper, a pfet_01v8 of 0.42/2 with its gate on
``vdd``. It is an off device whose leakage sets the gate node to ``vdd`` at DC and pulls it back
only over tens of microseconds, so it takes back no visible part of a pulse. A switch in its place
would return the charge within the pulse. (The keepers' gates have since moved to a start-up
timer, so that the nodes also reach ``vdd`` after a supply ramp, as the design note "Injector from
power-up" describes.) The nfet width was set so that code 7 lands on the strip peak at tt.
Figures from the schematic at commit 0662bb7, same command:

============  ==================  =================  =================
Corner        Full scale (%)      Steps (% FS)       Capacitor corner
============  ==================  =================  =================
tt            0.21                0.65               nominal
ss_cold       3.36                0.31               high
ss_hot        3.05                0.47               high
ff_hot        3.13                1.17               low
ff_hot_low    4.48                1.03               low
============  ==================  =================  =================

Ten mismatch samples at tt give 0.07 to 0.40% (full scale) and 0.54 to 0.70% FS (steps). The row
is met at every corner, with the worst case 4.48% at ff_hot_low. The schematic keeps attempt 2.

The other rows that the injector can touch were run on the same schematic and on attempt 1
(commit e8a2b7d), both with ``--samples 0``:

=====================  ===========  ===========  ===========
Figure                 Corner       Attempt 1    Attempt 2
=====================  ===========  ===========  ===========
``enc_10pf_e``         tt           1176.5       1177.0
``enc_10pf_e``         ff_hot       1364.2       1365.1
``enc_10pf_e``         ff_hot_low   1381.1       1381.9
``strobes_ok``         tt           8            8
``strobes_ok``         ss_hot       8            8
``stray_mip``          tt           0.086        0.068
``stray_mip``          ss_hot       0.159        0.157
=====================  ===========  ===========  ===========

The test-mode rows are unchanged or better. The ENC at 10 pF rises by 0.5 to 0.9 e (under 0.07%),
so attempt 2 does add a little capacitance on ``in`` as the noise bench sees it. In idle the plates are held only by the nA
sink, so ``in`` sees each unit in series with the plate's own capacitance to vss, and the gate
capacitor adds its channel-to-body and junction capacitance to that plate. In test mode at ss_hot
the sampled code-7 step is 403.5 mV against 473.3 mV for attempt 1, which is the expected ratio
within 2%.

Attempt 2 on the drawn core
---------------------------

The injector is unchanged since attempt 2, while the preamp and the feedback bias were drawn and
the shaper's gain was raised around it. Figures from ``signoff run signoff/pintail.toml`` in the
clean-clone CI run at commit 9965fdb (preamp and feedback bias extracted, injector schematic):

============  ==================  =================
Corner        Full scale (%)      Steps (% FS)
============  ==================  =================
tt            0.08                0.72
ss_cold       3.05                0.36
ss_hot        2.77                0.54
ff_hot        3.35                1.22
ff_hot_low    4.71                1.05
============  ==================  =================

Ten mismatch samples at tt give 0.02 to 0.46% (full scale) and 0.60 to 0.84% FS (steps). At the
36 crossings of ``doc/crossings.rst`` the worst full-scale error is 5.71%, at ss with R and C low
(1.62 V, 70 C), where the MIM and the transistors sit at opposite corners. The row is met at every
corner, so no third attempt was made.

Causes found on the way
-----------------------

**Corner figures inside the analysis.** Attempt 1 read 19.52% at ss_cold against the 20.7% of the
analysis, and 15.49% at ff_hot against 18.1%. We measured the charge through the unit top plates
with a sense source in a scratch copy, and ran the strip model at that charge as well. The charge is
within 0.25% of the model (+20.52% at ss_cold, -18.11% at ff_hot, and the plate falls to within
0.5 mV of vss). The gap is the gain of the channel, which is not the same at the two charges:

=========  ===========  =====================  ====================  ===================
Corner     Charge (%)   Gain at true charge    Code 7 against strip  Full scale (%)
                        against nominal (%)    at true charge (%)
=========  ===========  =====================  ====================  ===================
ss_cold    +20.52       -1.34                  +0.30                 +19.51
ff_hot     -18.11       +2.75                  +0.42                 -15.50
=========  ===========  =====================  ====================  ===================

At ss_cold code 7 is 12 MIP, where the chain gives 1.3% less gain than at 10 MIP, and at ff_hot the
strip's 10 MIP already sees 2.7% less gain than the 8.2 MIP of code 7. Both pull the figure towards
zero. The rest (+0.3 to +0.4%) is the faster edge of the plate against the strip's 5 ns pulse.
Switch charge and plate parasitics do not show, since the charge through the top plates matches the
model. These figures are from the attempt 1 schematic (commit e8a2b7d), with decks made from the
signoff run folders.

**Injected charge high with the first preamp.** The note in ``doc/design_notes.rst`` reports a 16% excess for code 1 with an
undegenerated preamp that had no bias filters. That preamp is not in the history. The first commit
(3681ccf) already has the degenerated preamp with local references and RC filters on every bias
gate, and its code 1 matches the strip model at the same charge (-0.16% at ``out``, 5.476 fC through
the unit against 5.475 fC nominal, tt, schematic). The fire does disturb the shared bias. With a
sense on ``vbp`` we see a dip of 9.6 mV after code 1 fires, while ``ibias`` moves by 0.5 mV. The
dip comes from the ramp sources (L = 20 pfets on ``vbp``), whose drains are squeezed when the
ramp is clamped to the falling plate. To show that this reaches the result, we removed the four
bias filters of the 3681ccf preamp in a scratch copy, then fed the injector from its own 10 uA
reference and its own copy of the ``vbp`` diode:

=========================  ================  =============  ===============
Scratch copy of 3681ccf    ``vbp`` dip (mV)  ``pre`` (%)    ``out`` (%)
=========================  ================  =============  ===============
as built                   9.6               -1.5           -0.16
bias filters removed       9.6               +2.7           -20.0
filters removed, own bias  0.07              +0.10          +0.37
=========================  ================  =============  ===============

The percentages compare code 1 with the strip model at the code-1 charge (``pre`` 40 ns after the
charge, ``out`` at its peak, tt). The coupling through ``vbp`` is the cause. Without the filters it
moves the step at ``pre`` by several percent and the shaped peak by much more, because the shaper
and buffer also draw on ``vbp``. With the injector on its own bias the effect is gone. Our scratch
copy does not reproduce the 16% itself, because the undegenerated preamp is not available. These
figures are from scratch decks made from the signoff run folder of 3681ccf.
