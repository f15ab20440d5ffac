Crossings
=========

The locked corners pair the passives with the transistors (ss with R and C high, ff with R and C
low) and cover the supply and temperature ends only in part. ``make crossings`` runs the short
benches (``pulse``, ``leakage``, ``startup``, ``injection`` and ``por``) and ``linearity`` at 36 more
corners, outside CI:

* every process corner (tt, ss, ff, sf, fs) with typical R and C;
* ss with R and C low and ff with R and C high, the passives against the transistors;
* tt with R high and C low, and with R low and C high;

each at 1.62 and 1.98 V and at 0 and 70 C. The configuration is ``crossings/crossings.toml``,
written by ``crossings/corners.py``; it includes ``signoff/pintail.toml``, so the rows and their
limits are the same, and ``linearity`` runs on the 5, 10 and 20 pF strips that its rows take. Every
cell is simulated from its extracted layout. ``make crossings`` ran on 2026-12-22 with the circuits
of commit 3a7dedb (23.5 minutes of wall time on 8 cores, eight runs at a time). The tables below are
``crossings/report.py``'s rendering of the table that each ``signoff sim`` run left; a value that
signoff did not judge met carries its status.

Result
------

Every row of the six benches is met at all 36 crossings. The closest figures are:

==============================  ================  ==========================================
Row                             Worst             Where
==============================  ================  ==========================================
Peaking at 20 pF                23.02 ns          ff, R and C high, 1.62 V, 70 C
Linearity, 10 pF                0.847% FS         ss, R and C low, 1.98 V, 0 C
Linearity, 5 and 20 pF          1.49% FS          ss, R and C low, 1.98 V, 0 C, 5 pF
10 MIP peak, 10 pF              0.421 to 0.589 V  tt, R low C high, 1.62 V, 70 C and tt, R high
                                                  C low, 1.98 V, 0 C
Leakage, 50 nA                  2.91%             tt, R high and C low, 1.62 V, 0 C
Full-scale injection            8.09%             ss, R and C low, 1.62 V, 70 C
Injection steps                 0.64% FS          fs, 1.62 V, 70 C
Start-up                        118 us            ss, 1.98 V, 0 C
Feedback gate ``vfb``           0.169 V           sf, 1.62 V, 0 C
Reset trip, rising              1.197 to 1.406 V  fs, 1.62 V, 70 C and sf, 1.98 V, 0 C
Reset trip, falling             1.105 V           fs, 1.98 V, 70 C
Reset hysteresis                87 mV             fs, 1.62 V, 0 C
Reset delays                    39.5 to 84.5 us   tt, R high C low, 1.98 V, 0 C and ss, 1.98 V,
                                                  70 C
Reset current                   0.45 uA           ff, R and C high, 1.98 V, 70 C
==============================  ================  ==========================================

The 1 MIP row (``hit_1mip_typ``) belongs to the typical corner alone; it is printed here because
``signoff sim`` takes a row at the corner it is given, and it is not a limit at the crossings. It
spans 41.5 mV (tt, R low and C high, 1.62 V, 70 C) to 59.7 mV (tt, R high and C low, 1.98 V, 0 C).

Failures found at the crossings
-------------------------------

The run at 8962deb found ``startup`` at 212 to 261 us, against 200, at 12 crossings, all at 70 C on
the tt, ff and fs corners, in the case with the bias 100 us late. The injector's keepers had set
their series-gate nodes at vdd before the bias arrived, ``in`` rising to its level lifted them above
vdd, and their slow leak back held ``pre`` off ``in`` after the loop's release (design note "Series
gates lifted above vdd"). With the keepers held off until the reset releases the controller, the
worst crossing then read 124 us. Earlier runs of the same configuration found four failures inside
the operating range, each fixed and described in ``doc/design_notes.rst``:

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
     - 18.647 ns
     - 12.227 %
     - 50.359 mV
   * - x_ff_1v62_70c
     - 20.099 ns
     - 14.45 %
     - 48.308 mV
   * - x_ff_1v98_0c
     - 18.102 ns
     - 10.777 %
     - 53.344 mV
   * - x_ff_1v98_70c
     - 19.596 ns
     - 12.849 %
     - 51.167 mV
   * - x_ff_rhch_1v62_0c
     - 21.387 ns
     - 20.252 %
     - 47.171 mV
   * - x_ff_rhch_1v62_70c
     - 23.02 ns
     - 22.848 %
     - 45.363 mV
   * - x_ff_rhch_1v98_0c
     - 20.791 ns
     - 18.498 %
     - 49.909 mV
   * - x_ff_rhch_1v98_70c
     - 22.492 ns
     - 21 %
     - 47.987 mV
   * - x_fs_1v62_0c
     - 18.829 ns
     - 13.035 %
     - 48.028 mV
   * - x_fs_1v62_70c
     - 20.283 ns
     - 15.683 %
     - 45.612 mV
   * - x_fs_1v98_0c
     - 18.136 ns
     - 9.9524 %
     - 52.954 mV
   * - x_fs_1v98_70c
     - 19.641 ns
     - 12.034 %
     - 50.755 mV
   * - x_sf_1v62_0c
     - 18.505 ns
     - 11.782 %
     - 49.615 mV
   * - x_sf_1v62_70c
     - 19.916 ns
     - 13.774 %
     - 47.775 mV
   * - x_sf_1v98_0c
     - 17.898 ns
     - 10.428 %
     - 52.369 mV
   * - x_sf_1v98_70c
     - 19.38 ns
     - 12.399 %
     - 50.291 mV
   * - x_ss_1v62_0c
     - 18.661 ns
     - 11.847 %
     - 48.167 mV
   * - x_ss_1v62_70c
     - 20.107 ns
     - 14.071 %
     - 46.098 mV
   * - x_ss_1v98_0c
     - 17.954 ns
     - 9.6326 %
     - 51.989 mV
   * - x_ss_1v98_70c
     - 19.462 ns
     - 11.57 %
     - 49.915 mV
   * - x_ss_rlcl_1v62_0c
     - 16.369 ns
     - 6.0626 %
     - 50.405 mV
   * - x_ss_rlcl_1v62_70c
     - 17.664 ns
     - 7.7837 %
     - 47.994 mV
   * - x_ss_rlcl_1v98_0c
     - 15.696 ns
     - 4.5592 %
     - 54.595 mV
   * - x_ss_rlcl_1v98_70c
     - 17.02 ns
     - 5.9721 %
     - 52.185 mV
   * - x_tt_1v62_0c
     - 18.608 ns
     - 11.897 %
     - 49.417 mV
   * - x_tt_1v62_70c
     - 20.063 ns
     - 14.098 %
     - 47.381 mV
   * - x_tt_1v98_0c
     - 18.017 ns
     - 10.165 %
     - 52.684 mV
   * - x_tt_1v98_70c
     - 19.515 ns
     - 12.157 %
     - 50.583 mV
   * - x_tt_rhcl_1v62_0c
     - 18.261 ns
     - 11.09 %
     - 55.96 mV
   * - x_tt_rhcl_1v62_70c
     - 19.696 ns
     - 13.152 %
     - 53.601 mV
   * - x_tt_rhcl_1v98_0c
     - 17.667 ns
     - 9.3926 %
     - 59.68 mV
   * - x_tt_rhcl_1v98_70c
     - 19.166 ns
     - 11.266 %
     - 57.17 mV
   * - x_tt_rlch_1v62_0c
     - 18.757 ns
     - 12.003 %
     - 43.336 mV
   * - x_tt_rlch_1v62_70c
     - 20.238 ns
     - 14.315 %
     - 41.503 mV
   * - x_tt_rlch_1v98_0c
     - 18.146 ns
     - 10.264 %
     - 46.252 mV
   * - x_tt_rlch_1v98_70c
     - 19.654 ns
     - 12.344 %
     - 44.391 mV

linearity
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak deviation from a straight-line fit, 0.25 to 10 MIP (at most 2)
     - 10 MIP peak at the sampling capacitor, 10 pF strip (at least 0.4, at most 0.6)
     - Peak deviation from a straight-line fit, 0.25 to 10 MIP, on a 5 pF and a 20 pF strip (at most 2)
   * - x_ff_1v62_0c
     - 0.35071 % FS
     - 0.50563 V
     - 0.61243 % FS
   * - x_ff_1v62_70c
     - 0.34909 % FS
     - 0.48528 V
     - 0.57708 % FS
   * - x_ff_1v98_0c
     - 0.46101 % FS
     - 0.5292 V
     - 0.72577 % FS
   * - x_ff_1v98_70c
     - 0.44941 % FS
     - 0.50717 V
     - 0.68354 % FS
   * - x_ff_rhch_1v62_0c
     - 0.13232 % FS
     - 0.4763 V
     - 0.21157 % FS
   * - x_ff_rhch_1v62_70c
     - 0.16828 % FS
     - 0.45803 V
     - 0.26179 % FS
   * - x_ff_rhch_1v98_0c
     - 0.22835 % FS
     - 0.49795 V
     - 0.31362 % FS
   * - x_ff_rhch_1v98_70c
     - 0.26438 % FS
     - 0.47809 V
     - 0.36151 % FS
   * - x_fs_1v62_0c
     - 0.24258 % FS
     - 0.49942 V
     - 0.38875 % FS
   * - x_fs_1v62_70c
     - 0.29243 % FS
     - 0.47884 V
     - 0.3531 % FS
   * - x_fs_1v98_0c
     - 0.37404 % FS
     - 0.52768 V
     - 0.64253 % FS
   * - x_fs_1v98_70c
     - 0.27536 % FS
     - 0.5068 V
     - 0.45981 % FS
   * - x_sf_1v62_0c
     - 0.39598 % FS
     - 0.49518 V
     - 0.66061 % FS
   * - x_sf_1v62_70c
     - 0.42289 % FS
     - 0.47649 V
     - 0.66989 % FS
   * - x_sf_1v98_0c
     - 0.47454 % FS
     - 0.51885 V
     - 0.74123 % FS
   * - x_sf_1v98_70c
     - 0.48647 % FS
     - 0.49751 V
     - 0.73815 % FS
   * - x_ss_1v62_0c
     - 0.22287 % FS
     - 0.49083 V
     - 0.46843 % FS
   * - x_ss_1v62_70c
     - 0.1751 % FS
     - 0.47254 V
     - 0.29752 % FS
   * - x_ss_1v98_0c
     - 0.37918 % FS
     - 0.51695 V
     - 0.63854 % FS
   * - x_ss_1v98_70c
     - 0.29823 % FS
     - 0.49708 V
     - 0.48219 % FS
   * - x_ss_rlcl_1v62_0c
     - 0.63655 % FS
     - 0.50738 V
     - 1.2452 % FS
   * - x_ss_rlcl_1v62_70c
     - 0.36899 % FS
     - 0.48772 V
     - 0.78175 % FS
   * - x_ss_rlcl_1v98_0c
     - 0.84678 % FS
     - 0.53607 V
     - 1.4874 % FS
   * - x_ss_rlcl_1v98_70c
     - 0.557 % FS
     - 0.51545 V
     - 1.006 % FS
   * - x_tt_1v62_0c
     - 0.28209 % FS
     - 0.49905 V
     - 0.53462 % FS
   * - x_tt_1v62_70c
     - 0.22698 % FS
     - 0.48001 V
     - 0.41821 % FS
   * - x_tt_1v98_0c
     - 0.40552 % FS
     - 0.52349 V
     - 0.66431 % FS
   * - x_tt_1v98_70c
     - 0.35053 % FS
     - 0.50279 V
     - 0.54785 % FS
   * - x_tt_rhcl_1v62_0c
     - 0.55491 % FS
     - 0.56186 V
     - 0.98432 % FS
   * - x_tt_rhcl_1v62_70c
     - 0.48508 % FS
     - 0.54041 V
     - 0.85188 % FS
   * - x_tt_rhcl_1v98_0c
     - 0.69778 % FS
     - 0.58908 V
     - 1.1314 % FS
   * - x_tt_rhcl_1v98_70c
     - 0.60584 % FS
     - 0.5656 V
     - 0.98492 % FS
   * - x_tt_rlch_1v62_0c
     - 0.15771 % FS
     - 0.43849 V
     - 0.32897 % FS
   * - x_tt_rlch_1v62_70c
     - 0.12825 % FS
     - 0.42106 V
     - 0.23327 % FS
   * - x_tt_rlch_1v98_0c
     - 0.27227 % FS
     - 0.46084 V
     - 0.45059 % FS
   * - x_tt_rlch_1v98_70c
     - 0.23603 % FS
     - 0.44211 V
     - 0.36456 % FS

leakage
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - Fall of the 1 MIP peak with 50 nA of leakage in the hit's polarity (at most 10)
   * - x_ff_1v62_0c
     - 2.4211 %
   * - x_ff_1v62_70c
     - 2.1088 %
   * - x_ff_1v98_0c
     - 1.909 %
   * - x_ff_1v98_70c
     - 1.4652 %
   * - x_ff_rhch_1v62_0c
     - 2.8357 %
   * - x_ff_rhch_1v62_70c
     - 2.4783 %
   * - x_ff_rhch_1v98_0c
     - 2.083 %
   * - x_ff_rhch_1v98_70c
     - 1.5239 %
   * - x_fs_1v62_0c
     - 2.7108 %
   * - x_fs_1v62_70c
     - 2.4832 %
   * - x_fs_1v98_0c
     - 1.9193 %
   * - x_fs_1v98_70c
     - 1.53 %
   * - x_sf_1v62_0c
     - 2.2597 %
   * - x_sf_1v62_70c
     - 1.9126 %
   * - x_sf_1v98_0c
     - 1.9232 %
   * - x_sf_1v98_70c
     - 1.4615 %
   * - x_ss_1v62_0c
     - 2.4508 %
   * - x_ss_1v62_70c
     - 2.1814 %
   * - x_ss_1v98_0c
     - 1.9433 %
   * - x_ss_1v98_70c
     - 1.5169 %
   * - x_ss_rlcl_1v62_0c
     - 2.4987 %
   * - x_ss_rlcl_1v62_70c
     - 2.3039 %
   * - x_ss_rlcl_1v98_0c
     - 1.8716 %
   * - x_ss_rlcl_1v98_70c
     - 1.5451 %
   * - x_tt_1v62_0c
     - 2.4041 %
   * - x_tt_1v62_70c
     - 2.109 %
   * - x_tt_1v98_0c
     - 1.9231 %
   * - x_tt_1v98_70c
     - 1.5026 %
   * - x_tt_rhcl_1v62_0c
     - 2.9098 %
   * - x_tt_rhcl_1v62_70c
     - 2.4544 %
   * - x_tt_rhcl_1v98_0c
     - 2.0762 %
   * - x_tt_rhcl_1v98_70c
     - 1.3234 %
   * - x_tt_rlch_1v62_0c
     - 2.1508 %
   * - x_tt_rlch_1v62_70c
     - 1.985 %
   * - x_tt_rlch_1v98_0c
     - 1.7809 %
   * - x_tt_rlch_1v98_70c
     - 1.5389 %

startup
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - Replica bias and baseline settled after the supply ramp (at most 200)
     - Gate of the feedback transistor at idle, above vss with margin (at least 0.1)
   * - x_ff_1v62_0c
     - 77.123 us
     - 0.29639 V
   * - x_ff_1v62_70c
     - 75.434 us
     - 0.44526 V
   * - x_ff_1v98_0c
     - 77.968 us
     - 0.29707 V
   * - x_ff_1v98_70c
     - 81.276 us
     - 0.44614 V
   * - x_ff_rhch_1v62_0c
     - 100.61 us
     - 0.29609 V
   * - x_ff_rhch_1v62_70c
     - 90.171 us
     - 0.44498 V
   * - x_ff_rhch_1v98_0c
     - 85.391 us
     - 0.29675 V
   * - x_ff_rhch_1v98_70c
     - 90.469 us
     - 0.44583 V
   * - x_fs_1v62_0c
     - 86.017 us
     - 0.3767 V
   * - x_fs_1v62_70c
     - 91.579 us
     - 0.52137 V
   * - x_fs_1v98_0c
     - 89.731 us
     - 0.37711 V
   * - x_fs_1v98_70c
     - 96.711 us
     - 0.52197 V
   * - x_sf_1v62_0c
     - 104.69 us
     - 0.16928 V
   * - x_sf_1v62_70c
     - 89.086 us
     - 0.31385 V
   * - x_sf_1v98_0c
     - 95.339 us
     - 0.17022 V
   * - x_sf_1v98_70c
     - 92.549 us
     - 0.31493 V
   * - x_ss_1v62_0c
     - 114.34 us
     - 0.25247 V
   * - x_ss_1v62_70c
     - 110.09 us
     - 0.39432 V
   * - x_ss_1v98_0c
     - 117.84 us
     - 0.2531 V
   * - x_ss_1v98_70c
     - 117.47 us
     - 0.39507 V
   * - x_ss_rlcl_1v62_0c
     - 99.342 us
     - 0.25265 V
   * - x_ss_rlcl_1v62_70c
     - 100.29 us
     - 0.39445 V
   * - x_ss_rlcl_1v98_0c
     - 107.41 us
     - 0.2533 V
   * - x_ss_rlcl_1v98_70c
     - 112.89 us
     - 0.39524 V
   * - x_tt_1v62_0c
     - 87.399 us
     - 0.27316 V
   * - x_tt_1v62_70c
     - 97.039 us
     - 0.41797 V
   * - x_tt_1v98_0c
     - 91.02 us
     - 0.27381 V
   * - x_tt_1v98_70c
     - 96.401 us
     - 0.41878 V
   * - x_tt_rhcl_1v62_0c
     - 87.332 us
     - 0.27291 V
   * - x_tt_rhcl_1v62_70c
     - 91.459 us
     - 0.41774 V
   * - x_tt_rhcl_1v98_0c
     - 83.559 us
     - 0.27353 V
   * - x_tt_rhcl_1v98_70c
     - 88.161 us
     - 0.41852 V
   * - x_tt_rlch_1v62_0c
     - 92.929 us
     - 0.2734 V
   * - x_tt_rlch_1v62_70c
     - 97.988 us
     - 0.41817 V
   * - x_tt_rlch_1v98_0c
     - 98.067 us
     - 0.27408 V
   * - x_tt_rlch_1v98_70c
     - 106.44 us
     - 0.41902 V

injection
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - Full-scale injection peak against the strip model at the same nominal charge, before trim (at most 10)
     - Linearity of the eight injection codes (at most 2)
   * - x_ff_1v62_0c
     - 0.74792 %
     - 0.44312 % FS
   * - x_ff_1v62_70c
     - 1.2475 %
     - 0.45873 % FS
   * - x_ff_1v98_0c
     - 0.68999 %
     - 0.53412 % FS
   * - x_ff_1v98_70c
     - 0.35639 %
     - 0.54908 % FS
   * - x_ff_rhch_1v62_0c
     - 3.8263 %
     - 0.3887 % FS
   * - x_ff_rhch_1v62_70c
     - 3.4275 %
     - 0.41845 % FS
   * - x_ff_rhch_1v98_0c
     - 5.2936 %
     - 0.46411 % FS
   * - x_ff_rhch_1v98_70c
     - 5.0658 %
     - 0.49297 % FS
   * - x_fs_1v62_0c
     - 1.5209 %
     - 0.54811 % FS
   * - x_fs_1v62_70c
     - 2.2677 %
     - 0.6405 % FS
   * - x_fs_1v98_0c
     - 0.23903 %
     - 0.46271 % FS
   * - x_fs_1v98_70c
     - 0.26621 %
     - 0.44333 % FS
   * - x_sf_1v62_0c
     - 0.93333 %
     - 0.46163 % FS
   * - x_sf_1v62_70c
     - 1.4342 %
     - 0.48472 % FS
   * - x_sf_1v98_0c
     - 0.52307 %
     - 0.53682 % FS
   * - x_sf_1v98_70c
     - 0.17063 %
     - 0.56983 % FS
   * - x_ss_1v62_0c
     - 1.7746 %
     - 0.40832 % FS
   * - x_ss_1v62_70c
     - 2.6838 %
     - 0.44056 % FS
   * - x_ss_1v98_0c
     - 0.038218 %
     - 0.45924 % FS
   * - x_ss_1v98_70c
     - 0.60769 %
     - 0.44663 % FS
   * - x_ss_rlcl_1v62_0c
     - 6.7306 %
     - 0.43578 % FS
   * - x_ss_rlcl_1v62_70c
     - 8.0944 %
     - 0.39082 % FS
   * - x_ss_rlcl_1v98_0c
     - 4.777 %
     - 0.54432 % FS
   * - x_ss_rlcl_1v98_70c
     - 5.9036 %
     - 0.48916 % FS
   * - x_tt_1v62_0c
     - 1.1853 %
     - 0.398 % FS
   * - x_tt_1v62_70c
     - 1.8407 %
     - 0.38786 % FS
   * - x_tt_1v98_0c
     - 0.40191 %
     - 0.48266 % FS
   * - x_tt_1v98_70c
     - 0.051452 %
     - 0.47879 % FS
   * - x_tt_rhcl_1v62_0c
     - 6.0927 %
     - 0.43335 % FS
   * - x_tt_rhcl_1v62_70c
     - 6.766 %
     - 0.42806 % FS
   * - x_tt_rhcl_1v98_0c
     - 4.5303 %
     - 0.53482 % FS
   * - x_tt_rhcl_1v98_70c
     - 5.0439 %
     - 0.51598 % FS
   * - x_tt_rlch_1v62_0c
     - 3.4981 %
     - 0.37861 % FS
   * - x_tt_rlch_1v62_70c
     - 2.8472 %
     - 0.3604 % FS
   * - x_tt_rlch_1v98_0c
     - 5.1328 %
     - 0.45898 % FS
   * - x_tt_rlch_1v98_70c
     - 4.7111 %
     - 0.45041 % FS

por
~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply at which the reset's comparator reports the supply present, on a slow rise with the bias on (at least 1, at most 1.5)
     - Supply at which the comparator drops again on a slow fall, so that a dip to 1.0 V restarts the reset (at least 1.05)
     - Rising trip less falling trip (at least 0.05)
     - From supply and bias both present to the release of loop_rst, the worse of the slow ramp and the bias step (at least 20, at most 100)
     - From the release of loop_rst to the rise of por_n, the worse of the slow ramp and the bias step (at least 30, at most 100)
     - Supply current of the reset cell after the release, its bias mirrors included, averaged over a transient (at most 1)
     - A 10 us dip of the supply to 1.0 V asserts both outputs and restarts both delays (at least 1)
   * - x_ff_1v62_0c
     - 1.3345 V
     - 1.2436 V
     - 0.090862 V
     - 43.419 us
     - 50.212 us
     - 0.26169 uA
     - 1 
   * - x_ff_1v62_70c
     - 1.2686 V
     - 1.1732 V
     - 0.095327 V
     - 47.52 us
     - 56.232 us
     - 0.29082 uA
     - 1 
   * - x_ff_1v98_0c
     - 1.3353 V
     - 1.2427 V
     - 0.092609 V
     - 43.413 us
     - 50.947 us
     - 0.29753 uA
     - 1 
   * - x_ff_1v98_70c
     - 1.2698 V
     - 1.1713 V
     - 0.098489 V
     - 48.168 us
     - 56.842 us
     - 0.40774 uA
     - 1 
   * - x_ff_rhch_1v62_0c
     - 1.3341 V
     - 1.2435 V
     - 0.090604 V
     - 48.337 us
     - 56.474 us
     - 0.26375 uA
     - 1 
   * - x_ff_rhch_1v62_70c
     - 1.2685 V
     - 1.1732 V
     - 0.095216 V
     - 53.474 us
     - 62.495 us
     - 0.30104 uA
     - 1 
   * - x_ff_rhch_1v98_0c
     - 1.3354 V
     - 1.2427 V
     - 0.092747 V
     - 48.334 us
     - 57.473 us
     - 0.31055 uA
     - 1 
   * - x_ff_rhch_1v98_70c
     - 1.2697 V
     - 1.1713 V
     - 0.09838 V
     - 53.792 us
     - 73.964 us
     - 0.44966 uA
     - 1 
   * - x_fs_1v62_0c
     - 1.253 V
     - 1.1655 V
     - 0.087429 V
     - 49.289 us
     - 53.839 us
     - 0.19718 uA
     - 1 
   * - x_fs_1v62_70c
     - 1.1967 V
     - 1.1061 V
     - 0.090633 V
     - 58.146 us
     - 69.571 us
     - 0.24219 uA
     - 1 
   * - x_fs_1v98_0c
     - 1.2544 V
     - 1.1645 V
     - 0.089892 V
     - 49.098 us
     - 54.163 us
     - 0.21322 uA
     - 1 
   * - x_fs_1v98_70c
     - 1.1982 V
     - 1.1052 V
     - 0.092945 V
     - 67.418 us
     - 76.508 us
     - 0.323 uA
     - 1 
   * - x_sf_1v62_0c
     - 1.4048 V
     - 1.3082 V
     - 0.096655 V
     - 41.887 us
     - 49.495 us
     - 0.24463 uA
     - 1 
   * - x_sf_1v62_70c
     - 1.3495 V
     - 1.2482 V
     - 0.10137 V
     - 50.838 us
     - 60.524 us
     - 0.24102 uA
     - 1 
   * - x_sf_1v98_0c
     - 1.406 V
     - 1.3071 V
     - 0.09896 V
     - 41.989 us
     - 49.776 us
     - 0.26208 uA
     - 1 
   * - x_sf_1v98_70c
     - 1.3506 V
     - 1.247 V
     - 0.10359 V
     - 50.721 us
     - 71.391 us
     - 0.29187 uA
     - 1 
   * - x_ss_1v62_0c
     - 1.3235 V
     - 1.2248 V
     - 0.098723 V
     - 47.713 us
     - 54.474 us
     - 0.19008 uA
     - 1 
   * - x_ss_1v62_70c
     - 1.2794 V
     - 1.1782 V
     - 0.10127 V
     - 67.108 us
     - 75.99 us
     - 0.18717 uA
     - 1 
   * - x_ss_1v98_0c
     - 1.3253 V
     - 1.2242 V
     - 0.10114 V
     - 47.055 us
     - 54.268 us
     - 0.19497 uA
     - 1 
   * - x_ss_1v98_70c
     - 1.2812 V
     - 1.1779 V
     - 0.10332 V
     - 74.325 us
     - 84.517 us
     - 0.20873 uA
     - 1 
   * - x_ss_rlcl_1v62_0c
     - 1.3235 V
     - 1.2252 V
     - 0.098353 V
     - 42.377 us
     - 48.611 us
     - 0.18954 uA
     - 1 
   * - x_ss_rlcl_1v62_70c
     - 1.2796 V
     - 1.1784 V
     - 0.10124 V
     - 54.41 us
     - 67.904 us
     - 0.18609 uA
     - 1 
   * - x_ss_rlcl_1v98_0c
     - 1.3252 V
     - 1.2242 V
     - 0.10099 V
     - 42.423 us
     - 48.457 us
     - 0.19396 uA
     - 1 
   * - x_ss_rlcl_1v98_70c
     - 1.2811 V
     - 1.1767 V
     - 0.10433 V
     - 66.49 us
     - 75.481 us
     - 0.20208 uA
     - 1 
   * - x_tt_1v62_0c
     - 1.3294 V
     - 1.2352 V
     - 0.094211 V
     - 44.685 us
     - 51.656 us
     - 0.22298 uA
     - 1 
   * - x_tt_1v62_70c
     - 1.2736 V
     - 1.1754 V
     - 0.098185 V
     - 53.657 us
     - 62.696 us
     - 0.22585 uA
     - 1 
   * - x_tt_1v98_0c
     - 1.3303 V
     - 1.2347 V
     - 0.095575 V
     - 44.241 us
     - 52.256 us
     - 0.23421 uA
     - 1 
   * - x_tt_1v98_70c
     - 1.2751 V
     - 1.1741 V
     - 0.10104 V
     - 53.665 us
     - 74.162 us
     - 0.28685 uA
     - 1 
   * - x_tt_rhcl_1v62_0c
     - 1.3293 V
     - 1.2355 V
     - 0.09381 V
     - 39.567 us
     - 46.388 us
     - 0.22233 uA
     - 1 
   * - x_tt_rhcl_1v62_70c
     - 1.2737 V
     - 1.1754 V
     - 0.098224 V
     - 47.81 us
     - 56.008 us
     - 0.2228 uA
     - 1 
   * - x_tt_rhcl_1v98_0c
     - 1.3307 V
     - 1.2347 V
     - 0.095939 V
     - 39.513 us
     - 46.63 us
     - 0.23109 uA
     - 1 
   * - x_tt_rhcl_1v98_70c
     - 1.2751 V
     - 1.1739 V
     - 0.1012 V
     - 48.364 us
     - 56.407 us
     - 0.26905 uA
     - 1 
   * - x_tt_rlch_1v62_0c
     - 1.3293 V
     - 1.2351 V
     - 0.094255 V
     - 49.502 us
     - 57.236 us
     - 0.22376 uA
     - 1 
   * - x_tt_rlch_1v62_70c
     - 1.2732 V
     - 1.1754 V
     - 0.097731 V
     - 65.416 us
     - 74.263 us
     - 0.22972 uA
     - 1 
   * - x_tt_rlch_1v98_0c
     - 1.3306 V
     - 1.2347 V
     - 0.095841 V
     - 49.462 us
     - 58.4 us
     - 0.23827 uA
     - 1 
   * - x_tt_rlch_1v98_70c
     - 1.2752 V
     - 1.1741 V
     - 0.10108 V
     - 72.419 us
     - 82.482 us
     - 0.30957 uA
     - 1 
