Ratio margin study
==================

The ratio rule judges every fight by the ratio of writer to holder strength, and fires when that ratio falls below the margin of the fight's type and write direction. The margins are in ``dimrail/data/margins.toml``. This page tells you how they were found in ngspice, how well the strength model follows ngspice, and where the margins can be trusted.

A margin is set from the failure boundary of a real circuit. The holder (or, for di_lsup_x1, the writer) is swept at each cold point until the write fails. The size at which it fails is mapped through the rule's own model to a ratio, and mismatch samples at that boundary give the spread that the margin must cover.

You can reproduce every figure on this page, after ``make``, with::

   python benches/studies/ratio_margin.py --write

The script makes 1602 ngspice runs, six at a time, in build/studies/ratio_margin, and prints each boundary and each sample as it goes. It took 7 minutes 24 seconds on 8 cores that a ``make`` run shared. It reuses a run whose deck has not changed, so a second call only prints the results, and it exits non-zero when a simulation fails. With ``--write`` it rewrites ``dimrail/data/margins.toml``. Unless a figure names another run, it comes from this run, and the full results are left in build/studies/ratio_margin/results.json. The tables of Boundaries, Mismatch and Model against ngspice are printed from that file by ``python benches/studies/ratio_margin.py --tables``.

Strength model
--------------

The strength of a device is its W/L times the current per square of its class from ``dimrail/data/unit_currents.csv``, taken with the gate at the supply that drives it and the drain at half of the supply of the fought node. The table holds every class at a set of lengths (lv 0.13, 0.18, 0.25, 0.35, 0.5, 0.7, 1.0, 1.4, 2.0, 2.8 and 4.0 um, hv 0.45, 0.6, 0.9, 1.3, 1.8, 2.5, 3.6 and 5.0 um), and a length between two of them takes the current between theirs on log scales. This matters for a keeper. An lv NMOS at 0.13 um is velocity saturated and carries 4.0 times less per square at fs_cold than one at 2 um, so W/L times the current at the least length made a 3 um keeper 4.5 times weaker in the model than in ngspice. Devices in series add as resistances and devices in parallel as conductances. The study computes exactly the rule's ratio at ss_cold, sf_cold and fs_cold (ss, sf and fs at -40 C, VDD 1.08 V and VDDH 3.6 V). The rule's ratio is the lowest of the three.

Benches
-------

.. list-table:: Fights and benches
   :header-rows: 1

   * - Fight
     - Bench
     - Writer
     - Holder
     - Swept
   * - dcvsl.fall
     - extracted di_lsup_x1
     - MN_x (MN_xb), hv NMOS 1.9/0.45 um, gate A (A_N) at VDD
     - MP_x (MP_xb), hv PMOS 0.3/0.45 um, gate at 0 V
     - width of MN_x and MN_xb together, 0.6 to 1.9 um
   * - keeper.rise
     - keeper latch
     - the four series PMOS of sg13g2_nor4_1 (1.12/0.13 um) with the transmission gate
     - keeper NMOS, lv, 0.3 um wide, gate at VDD
     - keeper NMOS length, 0.5 to 3 um
   * - keeper.fall
     - keeper latch
     - the four series NMOS of sg13g2_nand4_1 (0.74/0.13 um) with the transmission gate
     - keeper PMOS, lv, 0.6 um wide, gate at 0 V
     - keeper PMOS length, 0.13 to 0.6 um
   * - keeper.rise, hv
     - keeper latch
     - as keeper.rise
     - keeper NMOS, hv, 0.45 um long, gate at VDD
     - keeper NMOS width, 0.3 to 1.5 um
   * - keeper.fall, hv
     - keeper latch
     - as keeper.fall
     - keeper PMOS, hv, 0.45 um long, gate at 0 V
     - keeper PMOS width, 0.5 to 12 um
   * - restorer.fall, set
     - half latch
     - MN_pd, hv NMOS 1.9/0.45 um, gate A at VDD
     - MP_rst, hv PMOS 0.9 um long, gate Z at 0 V
     - MP_rst width, 0.3 to 1.2 um
   * - latch.fall, reset
     - half latch
     - MN_reset, hv NMOS 1.9/0.45 um, gate A_N at VDD
     - MP_lat, hv PMOS 0.45 um long, gate X at 0 V
     - MP_lat width, 0.3 to 1.0 um

The DCVSL bench uses the netlist of di_lsup_x1 that ``make`` extracts, with its parasitic capacitors. Both 1.9 um pull-downs are set to the swept width. Their ad and as are scaled with the width and their pd and ps change by twice the change in width, so the drain junctions follow the device. A rises at 1 ns with a 50 ps edge and falls 21 ns later, and Y is loaded with 10 fF.

The keeper latch is built like the ratio rule's keeper test case. The kit cell, sg13g2_nor4_1 for a rising write and sg13g2_nand4_1 for a falling one, has its four inputs tied together and switched at 1 ns. Its output reaches X through a transmission gate that is held on (lv NMOS 0.5/0.13 um beside lv PMOS 0.75/0.13 um). X drives a forward inverter (0.5/0.13 um NMOS, 0.75/0.13 um PMOS) to XB, and XB drives the keeper back onto X and an output inverter of the same size with 10 fF. The lv keeper is swept by length, and the hv keeper, which di_iso_latch_x1 draws at 0.3/0.45 um, by width at the least hv length. The keeper device that does not hold in a write is 0.3/0.5 um in the lv sweeps and 0.3/0.45 um in the hv sweeps.

The half latch is the planned di_lsup_rst_x1, with the net names of the ratio rule's restorer test case. A core inverter (0.5/0.13 um, 0.75/0.13 um) makes A_N. When A rises, MN_pd pulls X low against MP_rst, which Z gates. The latch inverter from X to Z (MN_lat 0.3/0.9 um, MP_lat 0.3/0.45 um) then flips. When A falls, MN_reset pulls Z low against MP_lat, and MP_rst restores X. An output inverter on Z (1.0/0.45 um NMOS, 1.16/0.45 um PMOS) drives Y with 10 fF. Both writes are falling writes. The set write is of the restorer type, because its holder MP_rst is fed back from X through the latch inverter, and the reset write is of the latch type, because its holder MP_lat is part of the inverter that X drives. Each is swept with the other holder at 0.3 um.

Method
------

A write fails when the written node or the node after it has not come within 10 % of its far rail 20 ns after the input edge starts. The DCVSL bench judges X and Y after both edges of A, the keeper latch judges X and XB, and the half latch judges X and Z after the set and Z and X after the reset. The reset is judged only after a successful set. Every run uses the kit models ``.lib cornerMOSlv.lib mos_<process>`` and ``.lib cornerMOShv.lib mos_<process>`` with ``.option method=gear reltol=1e-3 trtol=0.15``, in a folder of its own whose .spiceinit sets one thread.

At each cold point the sizes of the grid are run, and the last failing and first passing sizes are then bisected until they are 0.2 % apart. The failing end is the boundary. The point whose boundary has the highest rule ratio is the worst point, because there the write needs the most strength. The rule's ratio at that boundary is the fight's boundary ratio.

At the worst point, 30 mismatch samples are run with the kit's sections ``mos_<process>_mismatch`` and ``.option seed=1`` to ``seed=30``. The sections draw every device's threshold, mobility, width and length offsets with agauss when the netlist is read. A seed fixes the draw, and the devices draw in the same order at every size, so each sample is one fixed circuit. Its boundary is bracketed in steps of 5 % from the nominal one and then bisected as above. Each sample's failing size is mapped to the rule's ratio. The margin is the mean plus three standard deviations of those ratios, or the worst sample where that is higher, rounded up to 0.01.

Boundaries
----------

.. list-table:: Failure boundaries at each cold point
   :header-rows: 1

   * - Fight
     - Point
     - Fails at (um)
     - Ratio at the point
     - Rule ratio
   * - dcvsl.fall
     - ss_cold
     - 1.148
     - 0.631
     - 0.541
   * - dcvsl.fall
     - sf_cold (worst)
     - 1.227
     - 0.578
     - 0.578
   * - dcvsl.fall
     - fs_cold
     - 0.789
     - 0.635
     - 0.372
   * - keeper.rise (keeper NMOS length at 0.3 um width)
     - ss_cold
     - 1.496
     - 1.075
     - 1.000
   * - keeper.rise (keeper NMOS length at 0.3 um width)
     - sf_cold
     - 1.006
     - 1.033
     - 0.722
   * - keeper.rise (keeper NMOS length at 0.3 um width)
     - fs_cold (worst)
     - 1.547
     - 1.029
     - 1.029
   * - keeper.fall (keeper PMOS length at 0.6 um width)
     - ss_cold (worst)
     - 0.371
     - 1.038
     - 0.967
   * - keeper.fall (keeper PMOS length at 0.6 um width)
     - sf_cold
     - 0.365
     - 0.954
     - 0.954
   * - keeper.fall (keeper PMOS length at 0.6 um width)
     - fs_cold
     - 0.260
     - 1.036
     - 0.736
   * - keeper.rise (hv keeper NMOS width at 0.45 um length)
     - ss_cold
     - 0.809
     - 1.152
     - 0.779
   * - keeper.rise (hv keeper NMOS width at 0.45 um length)
     - sf_cold
     - 0.983
     - 1.109
     - 0.641
   * - keeper.rise (hv keeper NMOS width at 0.45 um length)
     - fs_cold (worst)
     - 0.613
     - 1.027
     - 1.027
   * - keeper.fall (hv keeper PMOS width at 0.45 um length)
     - ss_cold
     - 6.328
     - 0.933
     - 0.595
   * - keeper.fall (hv keeper PMOS width at 0.45 um length)
     - sf_cold (worst)
     - 4.477
     - 0.841
     - 0.841
   * - keeper.fall (hv keeper PMOS width at 0.45 um length)
     - fs_cold
     - 7.195
     - 0.920
     - 0.523
   * - restorer.fall, set
     - ss_cold (worst)
     - 0.591
     - 0.897
     - 0.879
   * - restorer.fall, set
     - sf_cold
     - 0.597
     - 0.870
     - 0.870
   * - restorer.fall, set
     - fs_cold
     - 0.952
     - 0.859
     - 0.545
   * - latch.fall, reset
     - ss_cold
     - 0.502
     - 0.624
     - 0.536
   * - latch.fall, reset
     - sf_cold (worst)
     - 0.430
     - 0.624
     - 0.624
   * - latch.fall, reset
     - fs_cold
     - 0.741
     - 0.619
     - 0.363

In the DCVSL and keeper sweeps by length the sizes above the boundary pass. In the hv keeper sweeps by width and in the restorer sweeps those below it pass. The drawn di_lsup_x1 (1.9 um) has a rule ratio of 0.896, and flips at every cold point.

The worst point differs between fights. The DCVSL flip, the reset write and the hv keeper.fall fail first at sf_cold, where the NMOS is slow and the PMOS fast. The keeper.rise write, whose writer is a PMOS stack against an NMOS keeper, fails first at fs_cold, with an lv keeper and with an hv one. The set write and the lv keeper.fall fail first at ss_cold, where sf_cold comes close behind (0.870 against 0.879, and 0.954 against 0.967). The rule still takes every ratio at the cold point where it is lowest, and the margin is stated in that ratio.

With the strength per length class, the two keeper latches agree. The lv keeper NMOS fails a rising write at a rule ratio of 1.029 (1.547 um long) and the hv one at 1.027 (0.613 um wide), both at fs_cold. A falling write fails at 0.967 against an lv PMOS and at 0.841 against an hv one.

Mismatch
--------

.. list-table:: Mismatch at the worst point, 30 samples each
   :header-rows: 1

   * - Fight
     - Point
     - Failing sizes (um)
     - Mean ratio
     - Sigma
     - Worst sample
     - Mean + 3 sigma
   * - dcvsl_flip
     - sf_cold
     - 1.129 to 1.336
     - 0.590
     - 0.020
     - 0.630
     - 0.650
   * - keeper_rise
     - fs_cold
     - 1.438 to 1.670
     - 1.030
     - 0.032
     - 1.099
     - 1.126
   * - keeper_fall
     - ss_cold
     - 0.338 to 0.427
     - 0.966
     - 0.038
     - 1.082
     - 1.081
   * - keeper_rise_hv
     - fs_cold
     - 0.562 to 0.682
     - 1.027
     - 0.055
     - 1.120
     - 1.191
   * - keeper_fall_hv
     - sf_cold
     - 4.064 to 4.700
     - 0.841
     - 0.027
     - 0.927
     - 0.922
   * - restorer_set
     - ss_cold
     - 0.526 to 0.638
     - 0.880
     - 0.039
     - 0.987
     - 0.996
   * - restorer_reset
     - sf_cold
     - 0.381 to 0.482
     - 0.625
     - 0.029
     - 0.705
     - 0.712

Each margin is the mean plus three sigma, except in keeper.fall (lv) and in the hv keeper.fall, where the worst sample lies just past three sigma (1.082 against 1.081, and 0.927 against 0.922) and the margin covers it. The hv keeper NMOS spreads most (sigma 0.055 against 0.032 for the lv keeper), as a device whose gate at 1.08 V is close to its threshold would.

Margins
-------

.. list-table:: Margins in dimrail/data/margins.toml
   :header-rows: 1

   * - Fight
     - Boundary ratio
     - Point
     - Margin
   * - dcvsl.fall
     - 0.578
     - sf_cold
     - 0.65
   * - keeper.rise
     - 1.027
     - fs_cold
     - 1.20
   * - keeper.fall
     - 0.967
     - ss_cold
     - 1.09
   * - restorer.fall
     - 0.879
     - ss_cold
     - 1.00
   * - latch.fall
     - 0.624
     - sf_cold
     - 0.72

Each margin is above its nominal boundary. Where two sweeps serve one fight type, the higher margin is kept: the hv keeper sets keeper.rise (1.20 against 1.13 for the lv keeper), and the lv keeper sets keeper.fall (1.09 against 0.93). The set write sets the restorer.fall margin (1.00), and the reset write sets the latch.fall margin (0.72). The ratio rule tells the two apart from the feedback between the fought net and the holder's gate, so each write is judged against its own margin.

Model against ngspice
---------------------

At each grid size an operating point of the same bench holds the fought node at half its supply and the holder's gate at its level before the write (XB at 0 V in the DCVSL, XB at VDD for a rising keeper write and at 0 V for a falling one, Z at 0 V for the set and X at 0 V for the reset). The writer's input is in the written state. Zero-volt sources in the writer's and the holder's paths measure the two currents. This is the bias at which the unit currents are taken, so the comparison shows how far W/L times the current per square carries over to the real devices and stacks. The error is the model's ratio over the ngspice ratio, less one. A positive error means that the model overstates the writer, which is the unsafe side.

.. csv-table:: dcvsl_flip, MN_x and MN_xb width
   :header: "size (um)", "ss model", "ss ngspice", "ss error %", "sf model", "sf ngspice", "sf error %", "fs model", "fs ngspice", "fs error %"

   0.6, 0.330, 0.277, +19, 0.283, 0.245, +15, 0.483, 0.417, +16
   0.7, 0.384, 0.327, +18, 0.330, 0.288, +15, 0.563, 0.489, +15
   0.8, 0.439, 0.377, +17, 0.377, 0.331, +14, 0.644, 0.561, +15
   0.9, 0.494, 0.428, +16, 0.424, 0.376, +13, 0.724, 0.634, +14
   1, 0.549, 0.479, +15, 0.471, 0.420, +12, 0.805, 0.708, +14
   1.1, 0.604, 0.531, +14, 0.519, 0.465, +12, 0.885, 0.782, +13
   1.2, 0.659, 0.582, +13, 0.566, 0.510, +11, 0.966, 0.857, +13
   1.3, 0.714, 0.635, +13, 0.613, 0.555, +10, 1.046, 0.932, +12
   1.4, 0.769, 0.687, +12, 0.660, 0.600, +10, 1.127, 1.008, +12
   1.5, 0.824, 0.739, +11, 0.707, 0.646, +9, 1.207, 1.083, +11
   1.6, 0.879, 0.792, +11, 0.754, 0.692, +9, 1.288, 1.159, +11
   1.7, 0.934, 0.845, +11, 0.802, 0.738, +9, 1.368, 1.235, +11
   1.8, 0.989, 0.897, +10, 0.849, 0.783, +8, 1.449, 1.311, +10
   1.9, 1.044, 0.950, +10, 0.896, 0.829, +8, 1.529, 1.388, +10

The DCVSL error is 8 to 19 %. Most of it is the holder, a 0.3 um hv PMOS that carries 12 to 15 % more current per square than the 1 um unit device. At the drawn size and sf_cold, ngspice gives 0.829, as Design review, finding 4, states.

.. csv-table:: keeper_rise, keeper NMOS length at 0.3 um width
   :header: "size (um)", "ss model", "ss ngspice", "ss error %", "sf model", "sf ngspice", "sf error %", "fs model", "fs ngspice", "fs error %"

   0.5, 0.511, 0.460, +11, 0.655, 0.608, +8, 0.445, 0.376, +18
   0.75, 0.649, 0.580, +12, 0.840, 0.774, +9, 0.581, 0.488, +19
   1, 0.789, 0.703, +12, 1.028, 0.945, +9, 0.719, 0.603, +19
   1.25, 0.935, 0.827, +13, 1.223, 1.117, +9, 0.861, 0.720, +20
   1.5, 1.077, 0.952, +13, 1.414, 1.291, +10, 1.002, 0.837, +20
   1.75, 1.221, 1.076, +14, 1.607, 1.464, +10, 1.144, 0.954, +20
   2, 1.362, 1.200, +13, 1.796, 1.637, +10, 1.283, 1.072, +20
   2.5, 1.649, 1.448, +14, 2.182, 1.982, +10, 1.567, 1.306, +20
   3, 1.932, 1.694, +14, 2.564, 2.327, +10, 1.849, 1.540, +20

.. csv-table:: keeper_rise_hv, hv keeper NMOS width at 0.45 um length
   :header: "size (um)", "ss model", "ss ngspice", "ss error %", "sf model", "sf ngspice", "sf error %", "fs model", "fs ngspice", "fs error %"

   0.3, 3.109, 2.852, +9, 3.634, 3.396, +7, 2.100, 1.768, +19
   0.4, 2.332, 2.078, +12, 2.725, 2.512, +8, 1.575, 1.338, +18
   0.5, 1.865, 1.619, +15, 2.180, 1.973, +11, 1.260, 1.063, +19
   0.6, 1.555, 1.319, +18, 1.817, 1.615, +12, 1.050, 0.876, +20
   0.7, 1.332, 1.109, +20, 1.557, 1.363, +14, 0.900, 0.743, +21
   0.8, 1.166, 0.955, +22, 1.363, 1.176, +16, 0.788, 0.644, +22
   0.9, 1.036, 0.837, +24, 1.211, 1.033, +17, 0.700, 0.567, +24
   1, 0.933, 0.745, +25, 1.090, 0.920, +18, 0.630, 0.506, +25
   1.1, 0.848, 0.670, +26, 0.991, 0.829, +20, 0.573, 0.457, +25
   1.2, 0.777, 0.609, +28, 0.908, 0.754, +21, 0.525, 0.416, +26
   1.3, 0.717, 0.558, +29, 0.839, 0.691, +21, 0.485, 0.381, +27
   1.4, 0.666, 0.514, +30, 0.779, 0.637, +22, 0.450, 0.352, +28
   1.5, 0.622, 0.477, +30, 0.727, 0.592, +23, 0.420, 0.327, +28

The keeper.rise error is 8 to 20 % over the lv lengths and 7 to 30 % over the hv widths. At both boundaries at fs_cold it is 20 %, and most of it is the writer: the model overstates the nor4_1 stack with the transmission gate by about a fifth. The keeper itself follows ngspice within 5 % at 0.5, 1.5 and 3 um long (``tests/test_ratio_model.py``, test_keeper_strength_follows_ngspice). Before the length classes, the error here was 230 to 460 %, growing with the keeper's length. The error grows with the hv keeper's width, to 30 % at 1.5 um and ss_cold. Those widths lie far past the boundary, where the rule fires anyway.

.. csv-table:: keeper_fall, keeper PMOS length at 0.6 um width
   :header: "size (um)", "ss model", "ss ngspice", "ss error %", "sf model", "sf ngspice", "sf error %", "fs model", "fs ngspice", "fs error %"

   0.13, 0.499, 0.475, +5, 0.394, 0.364, +8, 0.610, 0.570, +7
   0.15, 0.556, 0.529, +5, 0.459, 0.430, +7, 0.690, 0.649, +6
   0.175, 0.624, 0.583, +7, 0.540, 0.493, +10, 0.787, 0.724, +9
   0.2, 0.683, 0.630, +8, 0.603, 0.544, +11, 0.866, 0.789, +10
   0.225, 0.736, 0.676, +9, 0.660, 0.592, +11, 0.939, 0.850, +10
   0.25, 0.788, 0.722, +9, 0.715, 0.638, +12, 1.008, 0.909, +11
   0.3, 0.893, 0.812, +10, 0.821, 0.727, +13, 1.147, 1.027, +12
   0.35, 0.993, 0.903, +10, 0.922, 0.814, +13, 1.279, 1.143, +12
   0.4, 1.099, 0.994, +11, 1.026, 0.901, +14, 1.418, 1.260, +12
   0.5, 1.302, 1.177, +11, 1.227, 1.076, +14, 1.684, 1.496, +13
   0.6, 1.513, 1.362, +11, 1.434, 1.251, +15, 1.960, 1.733, +13

.. csv-table:: keeper_fall_hv, hv keeper PMOS width at 0.45 um length
   :header: "size (um)", "ss model", "ss ngspice", "ss error %", "sf model", "sf ngspice", "sf error %", "fs model", "fs ngspice", "fs error %"

   0.5, 11.813, 10.563, +12, 7.531, 6.325, +19, 13.236, 11.482, +15
   1, 5.906, 5.596, +6, 3.765, 3.488, +8, 6.618, 6.177, +7
   1.5, 3.938, 3.767, +5, 2.510, 2.383, +5, 4.412, 4.182, +6
   2, 2.953, 2.865, +3, 1.883, 1.826, +3, 3.309, 3.190, +4
   2.5, 2.363, 2.321, +2, 1.506, 1.486, +1, 2.647, 2.588, +2
   3, 1.969, 1.953, +1, 1.255, 1.254, +0, 2.206, 2.180, +1
   3.5, 1.688, 1.687, +0, 1.076, 1.086, -1, 1.891, 1.885, +0
   4, 1.477, 1.485, -1, 0.941, 0.957, -2, 1.655, 1.660, -0
   4.5, 1.313, 1.326, -1, 0.837, 0.856, -2, 1.471, 1.484, -1
   5, 1.181, 1.199, -1, 0.753, 0.775, -3, 1.324, 1.341, -1
   5.5, 1.074, 1.093, -2, 0.685, 0.707, -3, 1.203, 1.224, -2
   6, 0.984, 1.005, -2, 0.628, 0.651, -4, 1.103, 1.126, -2
   6.5, 0.909, 0.930, -2, 0.579, 0.602, -4, 1.018, 1.042, -2
   7, 0.844, 0.865, -3, 0.538, 0.561, -4, 0.945, 0.970, -2
   7.5, 0.788, 0.809, -3, 0.502, 0.525, -4, 0.882, 0.907, -3
   8, 0.738, 0.760, -3, 0.471, 0.493, -5, 0.827, 0.852, -3
   8.5, 0.695, 0.716, -3, 0.443, 0.465, -5, 0.779, 0.803, -3
   9, 0.656, 0.677, -3, 0.418, 0.440, -5, 0.735, 0.759, -3
   9.5, 0.622, 0.642, -3, 0.396, 0.417, -5, 0.697, 0.720, -3
   10, 0.591, 0.611, -3, 0.377, 0.397, -5, 0.662, 0.685, -3
   10.5, 0.563, 0.582, -3, 0.359, 0.378, -5, 0.630, 0.653, -3
   11, 0.537, 0.556, -3, 0.342, 0.362, -5, 0.602, 0.624, -4
   11.5, 0.514, 0.533, -4, 0.327, 0.346, -5, 0.575, 0.597, -4
   12, 0.492, 0.511, -4, 0.314, 0.332, -6, 0.552, 0.573, -4

The keeper.fall error is 5 to 15 % over the lv lengths (it was 5 to 69 % before the length classes) and -6 to +19 % over the hv widths. The hv keeper's error is largest at the narrowest width, where the drawn cell's 0.3 um keeper lies, and the cell's ratio there (12.55) is far above the margin.

.. csv-table:: restorer_set, MP_rst width at 0.9 um length
   :header: "size (um)", "ss model", "ss ngspice", "ss error %", "sf model", "sf ngspice", "sf error %", "fs model", "fs ngspice", "fs error %"

   0.3, 1.766, 1.515, +17, 1.730, 1.460, +18, 2.725, 2.300, +18
   0.4, 1.325, 1.217, +9, 1.298, 1.177, +10, 2.044, 1.850, +10
   0.5, 1.060, 1.015, +4, 1.038, 0.984, +5, 1.635, 1.544, +6
   0.6, 0.883, 0.870, +1, 0.865, 0.845, +2, 1.363, 1.325, +3
   0.7, 0.757, 0.761, -1, 0.741, 0.740, +0, 1.168, 1.159, +1
   0.8, 0.662, 0.676, -2, 0.649, 0.659, -1, 1.022, 1.031, -1
   0.9, 0.589, 0.609, -3, 0.577, 0.593, -3, 0.908, 0.928, -2
   1, 0.530, 0.553, -4, 0.519, 0.539, -4, 0.818, 0.843, -3
   1.1, 0.482, 0.507, -5, 0.472, 0.495, -5, 0.743, 0.773, -4
   1.2, 0.442, 0.467, -6, 0.433, 0.456, -5, 0.681, 0.713, -4

.. csv-table:: restorer_reset, MP_lat width at 0.45 um length
   :header: "size (um)", "ss model", "ss ngspice", "ss error %", "sf model", "sf ngspice", "sf error %", "fs model", "fs ngspice", "fs error %"

   0.3, 1.044, 0.950, +10, 0.896, 0.829, +8, 1.529, 1.388, +10
   0.4, 0.783, 0.747, +5, 0.672, 0.646, +4, 1.147, 1.087, +6
   0.5, 0.626, 0.615, +2, 0.537, 0.530, +1, 0.918, 0.893, +3
   0.6, 0.522, 0.523, -0, 0.448, 0.449, -0, 0.765, 0.758, +1
   0.7, 0.447, 0.455, -2, 0.384, 0.390, -1, 0.655, 0.659, -1
   0.8, 0.391, 0.402, -3, 0.336, 0.344, -2, 0.573, 0.583, -2
   0.9, 0.348, 0.361, -4, 0.299, 0.308, -3, 0.510, 0.522, -2
   1, 0.313, 0.327, -4, 0.269, 0.279, -4, 0.459, 0.473, -3

The error of the set write comes from MP_rst, which carries up to 1.18 times what the model gives at 0.3 um width and 0.9 um length. The gap closes as the width grows, as it does for MP_lat in the reset write.

The model is checked at one point by ``tests/test_ratio_model.py``, which measures the di_lsup_x1 writer and holder at ss_cold in their drawn sizes. ``python -m pytest -s tests/test_ratio_model.py`` prints 62.43 uA against 65.19 uA for the writer, 59.82 uA against 68.59 uA for the holder, and a ratio of 1.044 against 0.950 (+9.8 %). The same test file measures six keepers at their own bias, lv NMOS 0.3 um wide and 0.5, 1.5 and 3 um long at fs_cold, an lv PMOS 0.6/0.37 um at ss_cold, and the drawn hv keepers of di_iso_latch_x1 (0.3/0.45 um), and finds the model within 5.2 % of ngspice for all but the hv PMOS, which the model puts 12.9 % below ngspice.

Flip bench
----------

``benches/lsup_flip.sp`` is the signoff bench for the di_lsup_x1 flip. It drives A with 50 ps edges, loads Y with 10 fF and prints ``flip_ok = 1`` when Y is above 90 % of VDDH 20 ns after A rises and below 10 % of it 20 ns after A falls, which is the failure criterion of this study. It also prints ``delay_rise_ns`` and ``delay_fall_ns``, from A at half VDD to Y at the far 10 % of VDDH. After a failed flip it prints ``flip_ok = 0`` and no delays, so no measure fails. It is meant for spec rows at tt and ss with ``at = {temp = -40, vddh = 3.6}`` and mismatch samples.

.. list-table:: The drawn di_lsup_x1 on the flip bench, at -40 C and VDDH 3.6 V
   :header-rows: 1

   * - Corner
     - flip_ok
     - Rise delay (ns)
     - Fall delay (ns)
   * - tt, nominal
     - 1
     - 0.440
     - 0.472
   * - tt, 20 samples
     - 1 in every sample
     - 0.413 to 0.474
     - 0.455 to 0.481
   * - ss, nominal
     - 1
     - 1.113
     - 1.049
   * - ss, 20 samples
     - 1 in every sample
     - 0.959 to 1.349
     - 0.907 to 1.100

The figures come from ``signoff sim CONFIG lsup_flip --corner tt`` (and ``--corner ss``) with ``--at temp=-40 --at vddh=3.6``, and with ``--samples 20`` for the samples, where CONFIG is signoff/dimrail.toml with a ``[[bench]]`` entry ``name = "lsup_flip"``, ``deck = "benches/lsup_flip.sp"`` and a flip_ok row of 20 samples.

Limits
------

The margins are calibrated on the devices that were swept. Keep these limits in mind when the rule passes a fight close to its margin.

* keeper.rise holds for lv keeper NMOS from 0.5 to 3 um long and hv keeper NMOS from 0.3 to 1.5 um wide. Over both sweeps the error of the ratio at fs_cold lies between 18 % and 28 %, a spread smaller than the 17 % between the boundary and the margin.
* keeper.fall holds for lv keeper PMOS from 0.13 to 0.6 um long and hv keeper PMOS from 0.5 to 12 um wide.
* A keeper at 0.13 um length was not swept by width, because below about 0.2 um an lv PMOS hardly weakens as its width shrinks, so a sample's boundary can land below the kit's minimum width, where the model's ratio means nothing.
* A device longer than the longest length class of its type (4 um lv, 5 um hv) has no strength. The rule then reports the fight as one that it could not judge, and the check ends with exit status 2.
* Each boundary is for one writer. Other writers of the same ratio, such as a pull-down of another length or another transmission gate, were not run.

What was not run
----------------

* Mismatch at the two cold points that are not the worst, and at tt and ss.
* The warm corners (tt at 25 C and ss at 125 C) in the sweeps. On the flip bench at ss (125 C, VDDH 3.0 V) the drawn di_lsup_x1 flips in 1.189 ns rising and 1.149 ns falling (``signoff sim CONFIG lsup_flip --corner ss``). The hv keeper of di_iso_latch_x1 has its gate close to its threshold, so its rising write was also run hot. The rule's model gives it a ratio of 4.22 at ss and 125 C against 2.10 at fs_cold, and the write bench passes at ss and tt at 125 C and 1.08 V (0.738 ns and 0.566 ns rising, ``signoff sim signoff/dimrail.toml iso_latch_write --corner tt,ss --at temp=125 --at vdd=1.08``).
* Global process variation beyond the corners, other input slews than 50 ps, and other failure windows than 20 ns.
* The keeper latch and the half latch on extracted layout. Both are schematic benches. The drawn di_iso_latch_x1 is written on its extracted netlist by the write bench of ``signoff run`` instead, at tt and ss at -40 C and 1.08 V and in 20 mismatch samples.
* dcvsl.rise, restorer.rise and keeper fights on VDDH, which have no margin in ``dimrail/data/margins.toml``.
