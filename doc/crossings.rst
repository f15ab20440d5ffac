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

Reset cell
----------

The reset cell ``por`` came after that run. Its own bench was run at the 36 crossings on its own, at
commit 2b35e3e (``signoff sim crossings/crossings.toml por`` at each crossing, schematic), and every
row is met at all of them. The rising trip spans 1.189 V (fs, 1.62 V, 70 C) to 1.397 V (sf,
1.62 V, 0 C), the falling trip 1.112 to 1.316 V, and the hysteresis 74 to 87 mV. The first delay
spans 35.9 to 68.5 us, the second 41.3 to 77.8 us, and the idle current 0.19 to 0.42 uA (ff, R and
C high, 1.98 V, 70 C). Its table is the last below. The other benches have not been run at the
crossings since the reset cell, the refresh and the input cascode went in.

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
     - 1.3268 V
     - 1.2507 V
     - 0.076039 V
     - 40.358 us
     - 46.744 us
     - 0.26045 uA
     - 1 
   * - x_ff_1v62_70c
     - 1.2609 V
     - 1.1788 V
     - 0.082047 V
     - 44.339 us
     - 51.228 us
     - 0.28349 uA
     - 1 
   * - x_ff_1v98_0c
     - 1.3267 V
     - 1.2505 V
     - 0.076204 V
     - 40.878 us
     - 46.805 us
     - 0.28836 uA
     - 1 
   * - x_ff_1v98_70c
     - 1.2615 V
     - 1.1789 V
     - 0.082625 V
     - 44.862 us
     - 51.685 us
     - 0.37788 uA
     - 1 
   * - x_ff_rhch_1v62_0c
     - 1.3264 V
     - 1.251 V
     - 0.0754 V
     - 45.261 us
     - 52.355 us
     - 0.2622 uA
     - 1 
   * - x_ff_rhch_1v62_70c
     - 1.2605 V
     - 1.1788 V
     - 0.08166 V
     - 50.259 us
     - 57.984 us
     - 0.29257 uA
     - 1 
   * - x_ff_rhch_1v98_0c
     - 1.3266 V
     - 1.2505 V
     - 0.076076 V
     - 45.207 us
     - 52.744 us
     - 0.29975 uA
     - 1 
   * - x_ff_rhch_1v98_70c
     - 1.2614 V
     - 1.1794 V
     - 0.081959 V
     - 50.466 us
     - 58.497 us
     - 0.41549 uA
     - 1 
   * - x_fs_1v62_0c
     - 1.2447 V
     - 1.1709 V
     - 0.073783 V
     - 44.676 us
     - 49.224 us
     - 0.19662 uA
     - 1 
   * - x_fs_1v62_70c
     - 1.1885 V
     - 1.1119 V
     - 0.076677 V
     - 52.993 us
     - 59.685 us
     - 0.23762 uA
     - 1 
   * - x_fs_1v98_0c
     - 1.2452 V
     - 1.1715 V
     - 0.073714 V
     - 44.326 us
     - 49.982 us
     - 0.20864 uA
     - 1 
   * - x_fs_1v98_70c
     - 1.1889 V
     - 1.1121 V
     - 0.076836 V
     - 52.462 us
     - 70.454 us
     - 0.30134 uA
     - 1 
   * - x_sf_1v62_0c
     - 1.3967 V
     - 1.3155 V
     - 0.081228 V
     - 39.435 us
     - 45.443 us
     - 0.24427 uA
     - 1 
   * - x_sf_1v62_70c
     - 1.3411 V
     - 1.2555 V
     - 0.085589 V
     - 47.144 us
     - 55.238 us
     - 0.23948 uA
     - 1 
   * - x_sf_1v98_0c
     - 1.3962 V
     - 1.3153 V
     - 0.08084 V
     - 38.856 us
     - 46.245 us
     - 0.26055 uA
     - 1 
   * - x_sf_1v98_70c
     - 1.3419 V
     - 1.2552 V
     - 0.086687 V
     - 47.664 us
     - 55.775 us
     - 0.28034 uA
     - 1 
   * - x_ss_1v62_0c
     - 1.3146 V
     - 1.2338 V
     - 0.080858 V
     - 43.229 us
     - 48.754 us
     - 0.18979 uA
     - 1 
   * - x_ss_1v62_70c
     - 1.2698 V
     - 1.1863 V
     - 0.083559 V
     - 56.307 us
     - 69.864 us
     - 0.18637 uA
     - 1 
   * - x_ss_1v98_0c
     - 1.315 V
     - 1.2334 V
     - 0.081589 V
     - 42.886 us
     - 48.842 us
     - 0.19425 uA
     - 1 
   * - x_ss_1v98_70c
     - 1.2708 V
     - 1.1861 V
     - 0.084706 V
     - 68.469 us
     - 77.84 us
     - 0.20255 uA
     - 1 
   * - x_ss_rlcl_1v62_0c
     - 1.3143 V
     - 1.2339 V
     - 0.080393 V
     - 38.113 us
     - 43.196 us
     - 0.18929 uA
     - 1 
   * - x_ss_rlcl_1v62_70c
     - 1.2704 V
     - 1.1863 V
     - 0.084114 V
     - 50.257 us
     - 57.495 us
     - 0.18543 uA
     - 1 
   * - x_ss_rlcl_1v98_0c
     - 1.3147 V
     - 1.2334 V
     - 0.08127 V
     - 38.303 us
     - 43.601 us
     - 0.19336 uA
     - 1 
   * - x_ss_rlcl_1v98_70c
     - 1.2704 V
     - 1.1861 V
     - 0.084336 V
     - 50.323 us
     - 58.094 us
     - 0.19714 uA
     - 1 
   * - x_tt_1v62_0c
     - 1.3208 V
     - 1.2436 V
     - 0.077214 V
     - 41.443 us
     - 47.107 us
     - 0.22258 uA
     - 1 
   * - x_tt_1v62_70c
     - 1.2648 V
     - 1.1831 V
     - 0.081654 V
     - 50.312 us
     - 57.855 us
     - 0.22317 uA
     - 1 
   * - x_tt_1v98_0c
     - 1.321 V
     - 1.2426 V
     - 0.078361 V
     - 41.267 us
     - 47.748 us
     - 0.2315 uA
     - 1 
   * - x_tt_1v98_70c
     - 1.2647 V
     - 1.1819 V
     - 0.082823 V
     - 50.562 us
     - 57.984 us
     - 0.27062 uA
     - 1 
   * - x_tt_rhcl_1v62_0c
     - 1.3207 V
     - 1.2426 V
     - 0.078031 V
     - 36.183 us
     - 41.268 us
     - 0.22199 uA
     - 1 
   * - x_tt_rhcl_1v62_70c
     - 1.2653 V
     - 1.1829 V
     - 0.08238 V
     - 44.463 us
     - 51.236 us
     - 0.22062 uA
     - 1 
   * - x_tt_rhcl_1v98_0c
     - 1.3211 V
     - 1.2426 V
     - 0.078474 V
     - 35.912 us
     - 42.028 us
     - 0.22895 uA
     - 1 
   * - x_tt_rhcl_1v98_70c
     - 1.2656 V
     - 1.1821 V
     - 0.08356 V
     - 44.244 us
     - 51.222 us
     - 0.25528 uA
     - 1 
   * - x_tt_rlch_1v62_0c
     - 1.3207 V
     - 1.2436 V
     - 0.077101 V
     - 46.136 us
     - 53.208 us
     - 0.22329 uA
     - 1 
   * - x_tt_rlch_1v62_70c
     - 1.2651 V
     - 1.1831 V
     - 0.082002 V
     - 56.408 us
     - 68.931 us
     - 0.22649 uA
     - 1 
   * - x_tt_rlch_1v98_0c
     - 1.3207 V
     - 1.2428 V
     - 0.077878 V
     - 46.939 us
     - 53.59 us
     - 0.2349 uA
     - 1 
   * - x_tt_rlch_1v98_70c
     - 1.2656 V
     - 1.1819 V
     - 0.083674 V
     - 67.298 us
     - 76.597 us
     - 0.29014 uA
     - 1 

