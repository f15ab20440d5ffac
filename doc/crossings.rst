Crossings
=========

The locked corners pair the passives with the transistors (ss with R and C high, ff with R and C
low) and cover the supply and temperature ends only in part. ``make crossings`` runs the short
benches (``pulse``, ``leakage``, ``startup``, ``injection`` and ``por``) at 36 more corners, outside
CI:

* every process corner (tt, ss, ff, sf, fs) with typical R and C;
* ss with R and C low and ff with R and C high, the passives against the transistors;
* tt with R high and C low, and with R low and C high;

each at 1.62 and 1.98 V and at 0 and 70 C. The configuration is ``crossings/crossings.toml``,
written by ``crossings/corners.py``; it includes ``signoff/pintail.toml``, so the rows and their
limits are the same. Every cell is simulated from its extracted layout. ``make crossings`` ran at
commit 8962deb on 2026-12-21 (33 minutes of wall time on 8 cores, eight runs at a time). It found
``startup`` missing its row at 12 crossings, which led to the injector's keeper pull-up (commit
3495f00), and ``startup`` was then run again at all 36 crossings at commit cabc2ae. The other four
benches start from the operating point, where the new pfet is off, and their tables are those of
8962deb. The tables below are ``crossings/report.py``'s rendering of the table that each
``signoff sim`` run left; a value that signoff did not judge met carries its status.

Result
------

Every row of the five benches is met at all 36 crossings. The closest figures are:

==========================  ================  ==================================
Row                         Worst             Where
==========================  ================  ==================================
Peaking at 20 pF            23.51 ns          ff, R and C high, 1.62 V, 70 C
Leakage, 50 nA              2.94%             tt, R high and C low, 1.62 V, 0 C
Full-scale injection        8.07%             ss, R and C low, 1.62 V, 70 C
Injection steps             1.18% FS          sf, 1.98 V, 70 C
Start-up                    124 us            ss, 1.98 V, 70 C
Feedback gate ``vfb``       0.169 V           sf, 1.62 V, 0 C
Reset trip, rising          1.197 to 1.406 V  fs, 1.62 V, 70 C and sf, 1.98 V, 0 C
Reset trip, falling         1.105 V           fs, 1.98 V, 70 C
Reset hysteresis            87 mV             fs, 1.62 V, 0 C
Reset delays                39.5 to 84.5 us   tt, R high C low, 1.98 V, 0 C and ss, 1.98 V, 70 C
Reset current               0.45 uA           ff, R and C high, 1.98 V, 70 C
==========================  ================  ==================================

The 1 MIP row (``hit_1mip_typ``) belongs to the typical corner alone; it is printed here because
``signoff sim`` takes a row at the corner it is given, and it is not a limit at the crossings. It
spans 41.1 mV (tt, R low and C high, 1.62 V, 70 C) to 58.3 mV (tt, R high and C low, 1.98 V, 0 C).
The 10 MIP window and the linearity are not part of the five short benches. We ran the
``linearity`` bench by hand at the crossings of lowest and highest gain, at commit cabc2ae:

==============================  ================  ==============
Crossing                        10 MIP peak (V)   INL (% FS)
==============================  ================  ==============
tt, R low C high, 1.62 V, 70 C  0.409             0.40
tt, R high C low, 1.98 V, 70 C  0.538             1.45
==============================  ================  ==============

Failures found at the crossings
-------------------------------

The run at 8962deb found ``startup`` at 212 to 261 us, against 200, at 12 crossings, all at 70 C on
the tt, ff and fs corners, in the case with the bias 100 us late. The injector's keepers had set
their series-gate nodes at vdd before the bias arrived, ``in`` rising to its level lifted them above
vdd, and their slow leak back held ``pre`` off ``in`` after the loop's release (design note "Series
gates lifted above vdd"). With the keepers held off until the reset releases the controller, the
worst crossing reads 124 us. Earlier runs of the same configuration found four failures inside the
operating range, each fixed and described in ``doc/design_notes.rst``:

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
     - 19.018 ns
     - 12.218 %
     - 49.688 mV
   * - x_ff_1v62_70c
     - 20.512 ns
     - 14.407 %
     - 47.688 mV
   * - x_ff_1v98_0c
     - 18.521 ns
     - 11.029 %
     - 52.085 mV
   * - x_ff_1v98_70c
     - 20.057 ns
     - 13.179 %
     - 49.901 mV
   * - x_ff_rhch_1v62_0c
     - 21.829 ns
     - 20.204 %
     - 46.659 mV
   * - x_ff_rhch_1v62_70c
     - 23.513 ns
     - 22.762 %
     - 44.898 mV
   * - x_ff_rhch_1v98_0c
     - 21.282 ns
     - 18.764 %
     - 48.851 mV
   * - x_ff_rhch_1v98_70c
     - 23.03 ns
     - 21.343 %
     - 46.915 mV
   * - x_fs_1v62_0c
     - 19.104 ns
     - 12.236 %
     - 48.299 mV
   * - x_fs_1v62_70c
     - 20.625 ns
     - 14.568 %
     - 46.168 mV
   * - x_fs_1v98_0c
     - 18.58 ns
     - 10.15 %
     - 51.762 mV
   * - x_fs_1v98_70c
     - 20.127 ns
     - 12.255 %
     - 49.581 mV
   * - x_sf_1v62_0c
     - 18.88 ns
     - 11.87 %
     - 48.839 mV
   * - x_sf_1v62_70c
     - 20.335 ns
     - 13.886 %
     - 46.981 mV
   * - x_sf_1v98_0c
     - 18.326 ns
     - 10.694 %
     - 51.106 mV
   * - x_sf_1v98_70c
     - 19.849 ns
     - 12.751 %
     - 49.004 mV
   * - x_ss_1v62_0c
     - 18.962 ns
     - 11.481 %
     - 47.925 mV
   * - x_ss_1v62_70c
     - 20.473 ns
     - 13.568 %
     - 45.97 mV
   * - x_ss_1v98_0c
     - 18.407 ns
     - 9.8595 %
     - 50.764 mV
   * - x_ss_1v98_70c
     - 19.958 ns
     - 11.86 %
     - 48.676 mV
   * - x_ss_rlcl_1v62_0c
     - 16.604 ns
     - 5.859 %
     - 49.986 mV
   * - x_ss_rlcl_1v62_70c
     - 17.948 ns
     - 7.4764 %
     - 47.685 mV
   * - x_ss_rlcl_1v98_0c
     - 16.075 ns
     - 4.7457 %
     - 53.135 mV
   * - x_ss_rlcl_1v98_70c
     - 17.436 ns
     - 6.2175 %
     - 50.719 mV
   * - x_tt_1v62_0c
     - 18.966 ns
     - 11.76 %
     - 48.904 mV
   * - x_tt_1v62_70c
     - 20.468 ns
     - 13.882 %
     - 46.944 mV
   * - x_tt_1v98_0c
     - 18.453 ns
     - 10.405 %
     - 51.442 mV
   * - x_tt_1v98_70c
     - 19.993 ns
     - 12.468 %
     - 49.331 mV
   * - x_tt_rhcl_1v62_0c
     - 18.589 ns
     - 10.956 %
     - 55.396 mV
   * - x_tt_rhcl_1v62_70c
     - 20.065 ns
     - 12.935 %
     - 53.126 mV
   * - x_tt_rhcl_1v98_0c
     - 18.064 ns
     - 9.6218 %
     - 58.302 mV
   * - x_tt_rhcl_1v98_70c
     - 19.601 ns
     - 11.562 %
     - 55.787 mV
   * - x_tt_rlch_1v62_0c
     - 19.14 ns
     - 11.879 %
     - 42.854 mV
   * - x_tt_rlch_1v62_70c
     - 20.673 ns
     - 14.116 %
     - 41.085 mV
   * - x_tt_rlch_1v98_0c
     - 18.62 ns
     - 10.516 %
     - 45.115 mV
   * - x_tt_rlch_1v98_70c
     - 20.173 ns
     - 12.666 %
     - 43.244 mV

leakage
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - Fall of the 1 MIP peak with 50 nA of leakage in the hit's polarity (at most 10)
   * - x_ff_1v62_0c
     - 2.4557 %
   * - x_ff_1v62_70c
     - 2.1423 %
   * - x_ff_1v98_0c
     - 1.9525 %
   * - x_ff_1v98_70c
     - 1.5083 %
   * - x_ff_rhch_1v62_0c
     - 2.8717 %
   * - x_ff_rhch_1v62_70c
     - 2.5149 %
   * - x_ff_rhch_1v98_0c
     - 2.1287 %
   * - x_ff_rhch_1v98_70c
     - 1.5693 %
   * - x_fs_1v62_0c
     - 2.7246 %
   * - x_fs_1v62_70c
     - 2.5143 %
   * - x_fs_1v98_0c
     - 1.9687 %
   * - x_fs_1v98_70c
     - 1.5764 %
   * - x_sf_1v62_0c
     - 2.2978 %
   * - x_sf_1v62_70c
     - 1.9534 %
   * - x_sf_1v98_0c
     - 1.9736 %
   * - x_sf_1v98_70c
     - 1.0378 %
   * - x_ss_1v62_0c
     - 2.4765 %
   * - x_ss_1v62_70c
     - 2.2095 %
   * - x_ss_1v98_0c
     - 1.9931 %
   * - x_ss_1v98_70c
     - 1.5701 %
   * - x_ss_rlcl_1v62_0c
     - 2.5212 %
   * - x_ss_rlcl_1v62_70c
     - 2.3252 %
   * - x_ss_rlcl_1v98_0c
     - 1.9215 %
   * - x_ss_rlcl_1v98_70c
     - 1.5913 %
   * - x_tt_1v62_0c
     - 2.4347 %
   * - x_tt_1v62_70c
     - 2.1483 %
   * - x_tt_1v98_0c
     - 1.9699 %
   * - x_tt_1v98_70c
     - 1.5492 %
   * - x_tt_rhcl_1v62_0c
     - 2.9415 %
   * - x_tt_rhcl_1v62_70c
     - 2.4851 %
   * - x_tt_rhcl_1v98_0c
     - 2.1123 %
   * - x_tt_rhcl_1v98_70c
     - 1.3958 %
   * - x_tt_rlch_1v62_0c
     - 2.1931 %
   * - x_tt_rlch_1v62_70c
     - 2.0154 %
   * - x_tt_rlch_1v98_0c
     - 1.8265 %
   * - x_tt_rlch_1v98_70c
     - 1.5754 %

startup
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - Replica bias and baseline settled after the supply ramp (at most 200)
     - Gate of the feedback transistor at idle, above vss with margin (at least 0.1)
   * - x_ff_1v62_0c
     - 92.394 us
     - 0.29639 V
   * - x_ff_1v62_70c
     - 75.229 us
     - 0.44526 V
   * - x_ff_1v98_0c
     - 79.929 us
     - 0.29707 V
   * - x_ff_1v98_70c
     - 79.971 us
     - 0.44614 V
   * - x_ff_rhch_1v62_0c
     - 82.083 us
     - 0.29609 V
   * - x_ff_rhch_1v62_70c
     - 84.214 us
     - 0.44498 V
   * - x_ff_rhch_1v98_0c
     - 84.194 us
     - 0.29675 V
   * - x_ff_rhch_1v98_70c
     - 88.633 us
     - 0.44583 V
   * - x_fs_1v62_0c
     - 85.814 us
     - 0.3767 V
   * - x_fs_1v62_70c
     - 91.263 us
     - 0.52137 V
   * - x_fs_1v98_0c
     - 89.461 us
     - 0.37711 V
   * - x_fs_1v98_70c
     - 96.956 us
     - 0.52197 V
   * - x_sf_1v62_0c
     - 101.06 us
     - 0.16928 V
   * - x_sf_1v62_70c
     - 100.61 us
     - 0.31385 V
   * - x_sf_1v98_0c
     - 96.767 us
     - 0.17022 V
   * - x_sf_1v98_70c
     - 95.416 us
     - 0.31493 V
   * - x_ss_1v62_0c
     - 118.31 us
     - 0.25247 V
   * - x_ss_1v62_70c
     - 110.04 us
     - 0.39432 V
   * - x_ss_1v98_0c
     - 118.05 us
     - 0.2531 V
   * - x_ss_1v98_70c
     - 123.83 us
     - 0.39507 V
   * - x_ss_rlcl_1v62_0c
     - 99.342 us
     - 0.25265 V
   * - x_ss_rlcl_1v62_70c
     - 100.43 us
     - 0.39445 V
   * - x_ss_rlcl_1v98_0c
     - 106.64 us
     - 0.2533 V
   * - x_ss_rlcl_1v98_70c
     - 105.5 us
     - 0.39524 V
   * - x_tt_1v62_0c
     - 108.05 us
     - 0.27316 V
   * - x_tt_1v62_70c
     - 99.187 us
     - 0.41797 V
   * - x_tt_1v98_0c
     - 91.027 us
     - 0.27381 V
   * - x_tt_1v98_70c
     - 103.69 us
     - 0.41878 V
   * - x_tt_rhcl_1v62_0c
     - 79.881 us
     - 0.27291 V
   * - x_tt_rhcl_1v62_70c
     - 83.769 us
     - 0.41774 V
   * - x_tt_rhcl_1v98_0c
     - 83.013 us
     - 0.27353 V
   * - x_tt_rhcl_1v98_70c
     - 88.654 us
     - 0.41852 V
   * - x_tt_rlch_1v62_0c
     - 94.148 us
     - 0.2734 V
   * - x_tt_rlch_1v62_70c
     - 104.53 us
     - 0.41817 V
   * - x_tt_rlch_1v98_0c
     - 97.907 us
     - 0.27408 V
   * - x_tt_rlch_1v98_70c
     - 104.17 us
     - 0.41902 V

injection
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - Full-scale injection peak against the strip model at the same nominal charge, before trim (at most 10)
     - Linearity of the eight injection codes (at most 2)
   * - x_ff_1v62_0c
     - 0.96808 %
     - 0.77333 % FS
   * - x_ff_1v62_70c
     - 1.3793 %
     - 1.0117 % FS
   * - x_ff_1v98_0c
     - 0.33318 %
     - 0.8531 % FS
   * - x_ff_1v98_70c
     - 0.038576 %
     - 1.1014 % FS
   * - x_ff_rhch_1v62_0c
     - 3.4304 %
     - 0.63972 % FS
   * - x_ff_rhch_1v62_70c
     - 2.9521 %
     - 0.8948 % FS
   * - x_ff_rhch_1v98_0c
     - 4.7943 %
     - 0.70112 % FS
   * - x_ff_rhch_1v98_70c
     - 4.4457 %
     - 0.96445 % FS
   * - x_fs_1v62_0c
     - 1.7271 %
     - 0.48721 % FS
   * - x_fs_1v62_70c
     - 2.4396 %
     - 0.50689 % FS
   * - x_fs_1v98_0c
     - 0.096806 %
     - 0.57843 % FS
   * - x_fs_1v98_70c
     - 0.60636 %
     - 0.62914 % FS
   * - x_sf_1v62_0c
     - 1.1273 %
     - 0.81161 % FS
   * - x_sf_1v62_70c
     - 1.5031 %
     - 1.0804 % FS
   * - x_sf_1v98_0c
     - 0.19711 %
     - 0.88613 % FS
   * - x_sf_1v98_70c
     - 0.079979 %
     - 1.1765 % FS
   * - x_ss_1v62_0c
     - 1.9684 %
     - 0.52758 % FS
   * - x_ss_1v62_70c
     - 2.8326 %
     - 0.55611 % FS
   * - x_ss_1v98_0c
     - 0.27992 %
     - 0.57924 % FS
   * - x_ss_1v98_70c
     - 0.92115 %
     - 0.641 % FS
   * - x_ss_rlcl_1v62_0c
     - 6.8588 %
     - 0.59341 % FS
   * - x_ss_rlcl_1v62_70c
     - 8.0692 %
     - 0.59179 % FS
   * - x_ss_rlcl_1v98_0c
     - 5.0801 %
     - 0.6932 % FS
   * - x_ss_rlcl_1v98_70c
     - 6.0913 %
     - 0.67692 % FS
   * - x_tt_1v62_0c
     - 1.3988 %
     - 0.60881 % FS
   * - x_tt_1v62_70c
     - 2.0059 %
     - 0.73014 % FS
   * - x_tt_1v98_0c
     - 0.061951 %
     - 0.68169 % FS
   * - x_tt_1v98_70c
     - 0.38323 %
     - 0.80693 % FS
   * - x_tt_rhcl_1v62_0c
     - 5.873 %
     - 0.80358 % FS
   * - x_tt_rhcl_1v62_70c
     - 6.2121 %
     - 1.0034 % FS
   * - x_tt_rhcl_1v98_0c
     - 4.4896 %
     - 0.90298 % FS
   * - x_tt_rhcl_1v98_70c
     - 4.7253 %
     - 1.0999 % FS
   * - x_tt_rlch_1v62_0c
     - 3.1374 %
     - 0.52134 % FS
   * - x_tt_rlch_1v62_70c
     - 2.4424 %
     - 0.55831 % FS
   * - x_tt_rlch_1v98_0c
     - 4.6849 %
     - 0.54792 % FS
   * - x_tt_rlch_1v98_70c
     - 4.1967 %
     - 0.61328 % FS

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
