Crossings
=========

The locked corners pair the passives with the transistors (ss with R and C high, ff with R and C
low) and cover the supply and temperature ends only in part. ``make crossings`` runs the four short
benches (``pulse``, ``leakage``, ``startup`` and ``injection``) at 36 more corners, outside CI:

* every process corner (tt, ss, ff, sf, fs) with typical R and C;
* ss with R and C low and ff with R and C high, the passives against the transistors;
* tt with R high and C low, and with R low and C high;

each at 1.62 and 1.98 V and at 0 and 70 C. The configuration is ``crossings/crossings.toml``,
written by ``crossings/corners.py``; it includes ``signoff/pintail.toml``, so the rows and their
limits are the same. The tables below come from ``make crossings`` at commit 5ba5759 on
2026-12-20 (30 minutes of wall time on 8 cores), with the preamp and the feedback bias extracted
and the rest from the schematics. They are ``crossings/report.py``'s rendering of the table that
each ``signoff sim`` run left; a value that signoff did not judge met carries its status.

Result
------

Every row of the four benches is met at all 36 crossings. The closest figures are:

==========================  ================  ==================================
Row                         Worst             Where
==========================  ================  ==================================
Peaking at 20 pF            24.31 ns          ff, R and C high, 1.62 V, 70 C
Leakage, 50 nA              6.87%             ff, R and C high, 1.62 V, 0 C
Full-scale injection        5.71%             ss, R and C low, 1.62 V, 70 C
Injection steps             1.47% FS          sf, 1.98 V, 70 C
Start-up                    144 us            ss, 1.62 V, 0 C
Feedback gate ``vfb``       0.154 V           sf, 1.98 V, 0 C
==========================  ================  ==================================

The 1 MIP row (``hit_1mip_typ``) belongs to the typical corner alone; it is printed here because
``signoff sim`` takes a row at the corner it is given, and it is not a limit at the crossings.
The 10 MIP window and the linearity are not part of the four short benches. We ran the
``linearity`` bench by hand at the crossings of lowest and highest gain, at the same commit:

==============================  ================  ==============
Crossing                        10 MIP peak (V)   INL (% FS)
==============================  ================  ==============
tt, R low C high, 1.62 V, 70 C  0.409             0.49
tt, R low C high, 1.62 V, 0 C   0.429             0.39
tt, R high C low, 1.98 V, 0 C   0.565             1.43
tt, R high C low, 1.98 V, 70 C  0.533             1.86
tt, R high C low, 1.62 V, 70 C  0.503             1.70
ff, 1.98 V, 0 C                 0.512             0.87
fs, 1.98 V, 0 C                 0.515             0.55
==============================  ================  ==============

Failures found at the crossings
-------------------------------

Earlier runs of the same configuration found four failures inside the operating range, each now
fixed and described in ``doc/design_notes.rst``:

* the leakage row at 1.62 V with the pfets slow against the nfets (12.1% at 0 C and 10.2% at
  70 C), then at ff with typical R (11.9%), from the cascode bias not tracking the cascode;
* ``vfb`` at 0.036 V at sf and 0 C, from the replica units' Vsg;
* the 10 MIP peak at 0.395 V at tt with R low and C high, 1.62 V and 70 C.

Tables
------

pulse
~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - Peaking time after the charge, 20 pF strip (at most 25)
     - Residue 50 ns after the peak, 5 and 20 pF strip (at most 40)
     - 1 MIP peak at the sampling capacitor, 10 pF strip (at least 40, at most 60)
   * - x_ff_1v62_0c
     - 19.432 ns
     - 15.092 %
     - 49.259 mV
   * - x_ff_1v62_70c
     - 20.989 ns
     - 17.504 %
     - 47.16 mV
   * - x_ff_1v98_0c
     - 18.941 ns
     - 14.046 %
     - 52.347 mV
   * - x_ff_1v98_70c
     - 20.57 ns
     - 16.535 %
     - 49.969 mV
   * - x_ff_rhch_1v62_0c
     - 22.555 ns
     - 24.039 %
     - 46.381 mV
   * - x_ff_rhch_1v62_70c
     - 24.313 ns
     - 26.729 %
     - 44.563 mV
   * - x_ff_rhch_1v98_0c
     - 21.992 ns
     - 22.782 %
     - 49.297 mV
   * - x_ff_rhch_1v98_70c
     - 23.868 ns
     - 25.645 %
     - 47.248 mV
   * - x_fs_1v62_0c
     - 19.501 ns
     - 14.601 %
     - 48.499 mV
   * - x_fs_1v62_70c
     - 21.092 ns
     - 17.089 %
     - 46.282 mV
   * - x_fs_1v98_0c
     - 19.012 ns
     - 12.994 %
     - 52.17 mV
   * - x_fs_1v98_70c
     - 20.652 ns
     - 15.429 %
     - 49.827 mV
   * - x_sf_1v62_0c
     - 19.235 ns
     - 14.79 %
     - 48.827 mV
   * - x_sf_1v62_70c
     - 20.732 ns
     - 17.013 %
     - 46.901 mV
   * - x_sf_1v98_0c
     - 18.645 ns
     - 13.564 %
     - 51.823 mV
   * - x_sf_1v98_70c
     - 20.255 ns
     - 15.969 %
     - 49.539 mV
   * - x_ss_1v62_0c
     - 19.277 ns
     - 13.98 %
     - 48.391 mV
   * - x_ss_1v62_70c
     - 20.851 ns
     - 16.253 %
     - 46.361 mV
   * - x_ss_1v98_0c
     - 18.726 ns
     - 12.578 %
     - 51.611 mV
   * - x_ss_1v98_70c
     - 20.37 ns
     - 14.903 %
     - 49.359 mV
   * - x_ss_rlcl_1v62_0c
     - 16.689 ns
     - 7.423 %
     - 49.963 mV
   * - x_ss_rlcl_1v62_70c
     - 18.078 ns
     - 9.2318 %
     - 47.486 mV
   * - x_ss_rlcl_1v98_0c
     - 16.185 ns
     - 6.4195 %
     - 53.559 mV
   * - x_ss_rlcl_1v98_70c
     - 17.61 ns
     - 8.2128 %
     - 50.878 mV
   * - x_tt_1v62_0c
     - 19.328 ns
     - 14.445 %
     - 48.956 mV
   * - x_tt_1v62_70c
     - 20.892 ns
     - 16.774 %
     - 46.906 mV
   * - x_tt_1v98_0c
     - 18.816 ns
     - 13.26 %
     - 52.035 mV
   * - x_tt_1v98_70c
     - 20.448 ns
     - 15.655 %
     - 49.737 mV
   * - x_tt_rhcl_1v62_0c
     - 18.815 ns
     - 13.128 %
     - 54.778 mV
   * - x_tt_rhcl_1v62_70c
     - 20.339 ns
     - 15.253 %
     - 52.5 mV
   * - x_tt_rhcl_1v98_0c
     - 18.285 ns
     - 11.971 %
     - 58.534 mV
   * - x_tt_rhcl_1v98_70c
     - 19.924 ns
     - 14.211 %
     - 55.93 mV
   * - x_tt_rlch_1v62_0c
     - 19.609 ns
     - 14.975 %
     - 43.275 mV
   * - x_tt_rlch_1v62_70c
     - 21.215 ns
     - 17.467 %
     - 41.363 mV
   * - x_tt_rlch_1v98_0c
     - 19.092 ns
     - 13.747 %
     - 45.906 mV
   * - x_tt_rlch_1v98_70c
     - 20.734 ns
     - 16.272 %
     - 43.813 mV

leakage
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - Fall of the 1 MIP peak with 50 nA of leakage in the hit's polarity (at most 10)
   * - x_ff_1v62_0c
     - 4.8814 %
   * - x_ff_1v62_70c
     - 4.6733 %
   * - x_ff_1v98_0c
     - 2.6884 %
   * - x_ff_1v98_70c
     - 2.3493 %
   * - x_ff_rhch_1v62_0c
     - 6.8662 %
   * - x_ff_rhch_1v62_70c
     - 6.7174 %
   * - x_ff_rhch_1v98_0c
     - 2.886 %
   * - x_ff_rhch_1v98_70c
     - 2.5154 %
   * - x_fs_1v62_0c
     - 5.7113 %
   * - x_fs_1v62_70c
     - 5.6768 %
   * - x_fs_1v98_0c
     - 2.6622 %
   * - x_fs_1v98_70c
     - 2.3738 %
   * - x_sf_1v62_0c
     - 3.8236 %
   * - x_sf_1v62_70c
     - 3.5731 %
   * - x_sf_1v98_0c
     - 2.6621 %
   * - x_sf_1v98_70c
     - 2.344 %
   * - x_ss_1v62_0c
     - 4.2273 %
   * - x_ss_1v62_70c
     - 4.1103 %
   * - x_ss_1v98_0c
     - 2.6503 %
   * - x_ss_1v98_70c
     - 2.3777 %
   * - x_ss_rlcl_1v62_0c
     - 4.0243 %
   * - x_ss_rlcl_1v62_70c
     - 3.8822 %
   * - x_ss_rlcl_1v98_0c
     - 2.6576 %
   * - x_ss_rlcl_1v98_70c
     - 2.426 %
   * - x_tt_1v62_0c
     - 4.4412 %
   * - x_tt_1v62_70c
     - 4.2692 %
   * - x_tt_1v98_0c
     - 2.6569 %
   * - x_tt_1v98_70c
     - 2.3554 %
   * - x_tt_rhcl_1v62_0c
     - 6.5927 %
   * - x_tt_rhcl_1v62_70c
     - 6.4622 %
   * - x_tt_rhcl_1v98_0c
     - 2.9388 %
   * - x_tt_rhcl_1v98_70c
     - 2.4961 %
   * - x_tt_rlch_1v62_0c
     - 3.4813 %
   * - x_tt_rlch_1v62_70c
     - 3.3285 %
   * - x_tt_rlch_1v98_0c
     - 2.4361 %
   * - x_tt_rlch_1v98_70c
     - 2.2317 %

startup
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - Replica bias and baseline settled after the supply ramp (at most 200)
     - Gate of the feedback transistor at idle, above vss with margin (at least 0.1)
   * - x_ff_1v62_0c
     - 91.259 us
     - 0.28468 V
   * - x_ff_1v62_70c
     - 77.093 us
     - 0.43432 V
   * - x_ff_1v98_0c
     - 86.534 us
     - 0.28147 V
   * - x_ff_1v98_70c
     - 74.14 us
     - 0.43128 V
   * - x_ff_rhch_1v62_0c
     - 104.15 us
     - 0.28562 V
   * - x_ff_rhch_1v62_70c
     - 87.775 us
     - 0.43534 V
   * - x_ff_rhch_1v98_0c
     - 97.477 us
     - 0.28244 V
   * - x_ff_rhch_1v98_70c
     - 83.612 us
     - 0.43231 V
   * - x_fs_1v62_0c
     - 107.11 us
     - 0.3657 V
   * - x_fs_1v62_70c
     - 91.864 us
     - 0.51121 V
   * - x_fs_1v98_0c
     - 101.69 us
     - 0.3623 V
   * - x_fs_1v98_70c
     - 88.215 us
     - 0.50797 V
   * - x_sf_1v62_0c
     - 126.8 us
     - 0.15658 V
   * - x_sf_1v62_70c
     - 104.77 us
     - 0.30188 V
   * - x_sf_1v98_0c
     - 117.6 us
     - 0.15379 V
   * - x_sf_1v98_70c
     - 99.656 us
     - 0.29916 V
   * - x_ss_1v62_0c
     - 144.18 us
     - 0.2405 V
   * - x_ss_1v62_70c
     - 124.11 us
     - 0.38316 V
   * - x_ss_1v98_0c
     - 135.84 us
     - 0.23743 V
   * - x_ss_1v98_70c
     - 118.6 us
     - 0.38019 V
   * - x_ss_rlcl_1v62_0c
     - 127.42 us
     - 0.23954 V
   * - x_ss_rlcl_1v62_70c
     - 109.59 us
     - 0.3821 V
   * - x_ss_rlcl_1v98_0c
     - 121 us
     - 0.23646 V
   * - x_ss_rlcl_1v98_70c
     - 105.21 us
     - 0.37913 V
   * - x_tt_1v62_0c
     - 115.11 us
     - 0.26128 V
   * - x_tt_1v62_70c
     - 97.971 us
     - 0.40687 V
   * - x_tt_1v98_0c
     - 108.54 us
     - 0.25813 V
   * - x_tt_1v98_70c
     - 93.854 us
     - 0.40386 V
   * - x_tt_rhcl_1v62_0c
     - 107.07 us
     - 0.26217 V
   * - x_tt_rhcl_1v62_70c
     - 90.748 us
     - 0.40784 V
   * - x_tt_rhcl_1v98_0c
     - 99.066 us
     - 0.25905 V
   * - x_tt_rhcl_1v98_70c
     - 85.913 us
     - 0.40484 V
   * - x_tt_rlch_1v62_0c
     - 123.75 us
     - 0.26028 V
   * - x_tt_rlch_1v62_70c
     - 105.68 us
     - 0.40577 V
   * - x_tt_rlch_1v98_0c
     - 118.38 us
     - 0.25712 V
   * - x_tt_rlch_1v98_70c
     - 102.18 us
     - 0.40276 V

injection
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - Full-scale injection peak against the strip model at the same nominal charge, before trim (at most 10)
     - Linearity of the eight injection codes (at most 2)
   * - x_ff_1v62_0c
     - 0.56987 %
     - 0.73311 % FS
   * - x_ff_1v62_70c
     - 0.67144 %
     - 1.0742 % FS
   * - x_ff_1v98_0c
     - 0.56528 %
     - 0.86459 % FS
   * - x_ff_1v98_70c
     - 0.58666 %
     - 1.244 % FS
   * - x_ff_rhch_1v62_0c
     - 3.2803 %
     - 0.61843 % FS
   * - x_ff_rhch_1v62_70c
     - 3.0479 %
     - 0.95627 % FS
   * - x_ff_rhch_1v98_0c
     - 4.5013 %
     - 0.71532 % FS
   * - x_ff_rhch_1v98_70c
     - 4.3563 %
     - 1.0936 % FS
   * - x_fs_1v62_0c
     - 0.97712 %
     - 0.37698 % FS
   * - x_fs_1v62_70c
     - 1.3215 %
     - 0.51893 % FS
   * - x_fs_1v98_0c
     - 0.31449 %
     - 0.48907 % FS
   * - x_fs_1v98_70c
     - 0.1492 %
     - 0.64539 % FS
   * - x_sf_1v62_0c
     - 0.49013 %
     - 0.82358 % FS
   * - x_sf_1v62_70c
     - 0.4211 %
     - 1.2342 % FS
   * - x_sf_1v98_0c
     - 0.66239 %
     - 0.99424 % FS
   * - x_sf_1v98_70c
     - 0.83555 %
     - 1.4689 % FS
   * - x_ss_1v62_0c
     - 0.88366 %
     - 0.44499 % FS
   * - x_ss_1v62_70c
     - 1.2003 %
     - 0.61007 % FS
   * - x_ss_1v98_0c
     - 0.40084 %
     - 0.53589 % FS
   * - x_ss_1v98_70c
     - 0.26044 %
     - 0.71035 % FS
   * - x_ss_rlcl_1v62_0c
     - 5.2176 %
     - 0.49506 % FS
   * - x_ss_rlcl_1v62_70c
     - 5.7107 %
     - 0.59651 % FS
   * - x_ss_rlcl_1v98_0c
     - 3.9101 %
     - 0.60386 % FS
   * - x_ss_rlcl_1v98_70c
     - 4.2667 %
     - 0.70481 % FS
   * - x_tt_1v62_0c
     - 0.74345 %
     - 0.56725 % FS
   * - x_tt_1v62_70c
     - 0.97553 %
     - 0.80194 % FS
   * - x_tt_1v98_0c
     - 0.46091 %
     - 0.66034 % FS
   * - x_tt_1v98_70c
     - 0.37508 %
     - 0.90596 % FS
   * - x_tt_rhcl_1v62_0c
     - 4.9896 %
     - 0.83757 % FS
   * - x_tt_rhcl_1v62_70c
     - 4.8994 %
     - 1.1678 % FS
   * - x_tt_rhcl_1v98_0c
     - 3.7362 %
     - 1.0101 % FS
   * - x_tt_rhcl_1v98_70c
     - 3.5297 %
     - 1.3572 % FS
   * - x_tt_rlch_1v62_0c
     - 3.4957 %
     - 0.37164 % FS
   * - x_tt_rlch_1v62_70c
     - 3.1205 %
     - 0.51912 % FS
   * - x_tt_rlch_1v98_0c
     - 4.7702 %
     - 0.42875 % FS
   * - x_tt_rlch_1v98_70c
     - 4.5972 %
     - 0.58523 % FS
