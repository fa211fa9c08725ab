Ratio margin study
==================

The ratio rule judges every fight by the ratio of writer to holder strength, and fires when that ratio falls below the margin of the fight's type and write direction. The margins are in ``dimrail/data/margins.toml``. This page tells you how they were found in ngspice, how well the strength model follows ngspice, and where the margins can be trusted.

A margin is set from the failure boundary of a real circuit. The holder (or, for di_lsup_x1, the writer) is swept at each cold point until the write fails. The size at which it fails is mapped through the rule's own model to a ratio, and mismatch samples at that boundary give the spread that the margin must cover.

You can reproduce every figure on this page, after ``make``, with::

   python benches/studies/ratio_margin.py --write

The script makes 1499 ngspice runs, six at a time, in build/studies/ratio_margin, and prints each boundary and each sample as it goes. It took 5 minutes 9 seconds on 8 cores. It reuses a run whose deck has not changed, so a second call only prints the results, and it exits non-zero when a simulation fails. With ``--write`` it rewrites ``dimrail/data/margins.toml``. Unless a figure names another run, it comes from this run, and the full results are left in build/studies/ratio_margin/results.json.

Strength model
--------------

The strength of a device is its W/L times the unit current of its class from ``dimrail/data/unit_currents.csv``, taken with the gate at the supply that drives it and the drain at half of the supply of the fought node. Devices in series add as resistances and devices in parallel as conductances. The study computes exactly the rule's ratio at ss_cold, sf_cold and fs_cold (ss, sf and fs at -40 C, VDD 1.08 V and VDDH 3.6 V). The rule's ratio is the lowest of the three, which is the one at sf_cold for every fight on this page except keeper.rise, where it is at fs_cold.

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

The keeper latch is built like the ratio rule's keeper test case. The kit cell, sg13g2_nor4_1 for a rising write and sg13g2_nand4_1 for a falling one, has its four inputs tied together and switched at 1 ns. Its output reaches X through a transmission gate that is held on (lv NMOS 0.5/0.13 um beside lv PMOS 0.75/0.13 um). X drives a forward inverter (0.5/0.13 um NMOS, 0.75/0.13 um PMOS) to XB, and XB drives the keeper back onto X and an output inverter of the same size with 10 fF. The keeper device that does not hold in a write is 0.3/0.5 um.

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
   * - keeper.rise
     - ss_cold
     - 1.496
     - 4.726
     - 3.870
   * - keeper.rise
     - sf_cold
     - 1.006
     - 4.015
     - 2.602
   * - keeper.rise
     - fs_cold (worst)
     - 1.547
     - 4.001
     - 4.001
   * - keeper.fall
     - ss_cold (worst)
     - 0.371
     - 1.423
     - 1.126
   * - keeper.fall
     - sf_cold
     - 0.365
     - 1.108
     - 1.108
   * - keeper.fall
     - fs_cold
     - 0.260
     - 1.218
     - 0.788
   * - restorer.fall, set
     - ss_cold (worst)
     - 0.591
     - 1.060
     - 0.910
   * - restorer.fall, set
     - sf_cold
     - 0.597
     - 0.900
     - 0.900
   * - restorer.fall, set
     - fs_cold
     - 0.952
     - 0.964
     - 0.565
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

In the DCVSL and keeper sweeps the sizes above the boundary pass, and in the restorer sweeps those below it. The drawn di_lsup_x1 (1.9 um) has a rule ratio of 0.896, and flips at every cold point.

The worst point differs between fights. The DCVSL flip and the reset write fail first at sf_cold, where the hv NMOS is slow and the hv PMOS fast. The keeper.rise write, whose writer is a PMOS stack against an NMOS keeper, fails first at fs_cold. The set write and keeper.fall fail first at ss_cold, where sf_cold comes close behind (0.900 against 0.910, and 1.108 against 1.126). The rule still takes every ratio at the cold point where it is lowest, and the margin is stated in that ratio.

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
   * - dcvsl.fall
     - sf_cold
     - 1.129 to 1.336
     - 0.590
     - 0.020
     - 0.630
     - 0.650
   * - keeper.rise
     - fs_cold
     - 1.438 to 1.670
     - 4.008
     - 0.144
     - 4.320
     - 4.439
   * - keeper.fall
     - ss_cold
     - 0.338 to 0.427
     - 1.125
     - 0.056
     - 1.297
     - 1.294
   * - restorer.fall, set
     - ss_cold
     - 0.526 to 0.638
     - 0.911
     - 0.040
     - 1.022
     - 1.032
   * - latch.fall, reset
     - sf_cold
     - 0.381 to 0.482
     - 0.625
     - 0.029
     - 0.705
     - 0.712

In keeper.fall one sample (1.297) lies just past three sigma, and the margin covers it.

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
     - 4.001
     - fs_cold
     - 4.44
   * - keeper.fall
     - 1.126
     - ss_cold
     - 1.30
   * - restorer.fall
     - 0.910
     - ss_cold
     - 1.04

Each margin is above its nominal boundary. The set write sets the restorer.fall margin (1.04), and the reset write sets the latch.fall margin (0.72, boundary 0.624 at sf_cold). The ratio rule tells the two apart from the feedback between the fought net and the holder's gate, so each write is judged against its own margin.

Model against ngspice
---------------------

At each grid size an operating point of the same bench holds the fought node at half its supply and the holder's gate at its level before the write (XB at 0 V in the DCVSL, XB at VDD for a rising keeper write and at 0 V for a falling one, Z at 0 V for the set and X at 0 V for the reset). The writer's input is in the written state. Zero-volt sources in the writer's and the holder's paths measure the two currents. This is the bias at which the unit currents are taken, so the comparison shows how far W/L times the unit current carries over to the real devices and stacks. The error is the model's ratio over the ngspice ratio, less one. A positive error means that the model overstates the writer, which is the unsafe side.

.. csv-table:: dcvsl.fall, pull-down width
   :header: "W (um)", "ss model", "ss ngspice", "ss error %", "sf model", "sf ngspice", "sf error %", "fs model", "fs ngspice", "fs error %"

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

.. csv-table:: keeper.rise, keeper NMOS length at 0.3 um width
   :header: "L (um)", "ss model", "ss ngspice", "ss error %", "sf model", "sf ngspice", "sf error %", "fs model", "fs ngspice", "fs error %"

   0.5, 1.579, 0.460, +243, 1.996, 0.608, +228, 1.293, 0.376, +244
   0.75, 2.369, 0.580, +309, 2.993, 0.774, +287, 1.940, 0.488, +298
   1, 3.159, 0.703, +349, 3.991, 0.945, +322, 2.586, 0.603, +329
   1.25, 3.949, 0.827, +377, 4.989, 1.117, +346, 3.233, 0.720, +349
   1.5, 4.738, 0.952, +398, 5.987, 1.291, +364, 3.880, 0.837, +364
   1.75, 5.528, 1.076, +414, 6.985, 1.464, +377, 4.526, 0.954, +374
   2, 6.318, 1.200, +426, 7.983, 1.637, +388, 5.173, 1.072, +383
   2.5, 7.897, 1.448, +445, 9.978, 1.982, +403, 6.466, 1.306, +395
   3, 9.477, 1.694, +459, 11.974, 2.327, +415, 7.759, 1.540, +404

The keeper.rise error is 230 to 460 %, and it grows with the keeper's length. An lv NMOS at 0.13 um is velocity saturated, so its current falls far more slowly than 1/L. The keeper carries 2.7 times what W/L times the unit current gives at 0.5 um, and 4.5 times at 3 um. The model also overstates the nor4_1 stack with the transmission gate, by 18 to 25 %.

.. csv-table:: keeper.fall, keeper PMOS length at 0.6 um width
   :header: "L (um)", "ss model", "ss ngspice", "ss error %", "sf model", "sf ngspice", "sf error %", "fs model", "fs ngspice", "fs error %"

   0.13, 0.499, 0.475, +5, 0.394, 0.364, +8, 0.610, 0.570, +7
   0.15, 0.575, 0.529, +9, 0.455, 0.430, +6, 0.703, 0.649, +8
   0.175, 0.671, 0.583, +15, 0.531, 0.493, +8, 0.821, 0.724, +13
   0.2, 0.767, 0.630, +22, 0.607, 0.544, +11, 0.938, 0.789, +19
   0.225, 0.863, 0.676, +28, 0.683, 0.592, +15, 1.055, 0.850, +24
   0.25, 0.959, 0.722, +33, 0.758, 0.638, +19, 1.172, 0.909, +29
   0.3, 1.151, 0.812, +42, 0.910, 0.727, +25, 1.407, 1.027, +37
   0.35, 1.343, 0.903, +49, 1.062, 0.814, +30, 1.641, 1.143, +44
   0.4, 1.534, 0.994, +54, 1.214, 0.901, +35, 1.876, 1.260, +49
   0.5, 1.918, 1.177, +63, 1.517, 1.076, +41, 2.345, 1.496, +57
   0.6, 2.301, 1.362, +69, 1.820, 1.251, +46, 2.814, 1.733, +62

.. csv-table:: restorer.fall set, MP_rst width at 0.9 um length
   :header: "W (um)", "ss model", "ss ngspice", "ss error %", "sf model", "sf ngspice", "sf error %", "fs model", "fs ngspice", "fs error %"

   0.3, 2.087, 1.515, +38, 1.792, 1.460, +23, 3.058, 2.300, +33
   0.4, 1.565, 1.217, +29, 1.344, 1.177, +14, 2.294, 1.850, +24
   0.5, 1.252, 1.015, +23, 1.075, 0.984, +9, 1.835, 1.544, +19
   0.6, 1.044, 0.870, +20, 0.896, 0.845, +6, 1.529, 1.325, +15
   0.7, 0.895, 0.761, +18, 0.768, 0.740, +4, 1.311, 1.159, +13
   0.8, 0.783, 0.676, +16, 0.672, 0.659, +2, 1.147, 1.031, +11
   0.9, 0.696, 0.609, +14, 0.597, 0.593, +1, 1.019, 0.928, +10
   1, 0.626, 0.553, +13, 0.537, 0.539, 0, 0.918, 0.843, +9
   1.1, 0.569, 0.507, +12, 0.489, 0.495, -1, 0.834, 0.773, +8
   1.2, 0.522, 0.467, +12, 0.448, 0.456, -2, 0.765, 0.713, +7

.. csv-table:: latch.fall reset, MP_lat width at 0.45 um length
   :header: "W (um)", "ss model", "ss ngspice", "ss error %", "sf model", "sf ngspice", "sf error %", "fs model", "fs ngspice", "fs error %"

   0.3, 1.044, 0.950, +10, 0.896, 0.829, +8, 1.529, 1.388, +10
   0.4, 0.783, 0.747, +5, 0.672, 0.646, +4, 1.147, 1.087, +6
   0.5, 0.626, 0.615, +2, 0.537, 0.530, +1, 0.918, 0.893, +3
   0.6, 0.522, 0.523, 0, 0.448, 0.449, 0, 0.765, 0.758, +1
   0.7, 0.447, 0.455, -2, 0.384, 0.390, -1, 0.655, 0.659, -1
   0.8, 0.391, 0.402, -3, 0.336, 0.344, -2, 0.573, 0.583, -2
   0.9, 0.348, 0.361, -4, 0.299, 0.308, -3, 0.510, 0.522, -2
   1, 0.313, 0.327, -4, 0.269, 0.279, -4, 0.459, 0.473, -3

The error of the set write comes from MP_rst, which carries up to 1.44 times what the model gives at 0.3 um width and 0.9 um length. The gap closes as the width grows, as it does for MP_lat in the reset write.

The model is checked at one point by ``tests/test_ratio_model.py``, which measures the di_lsup_x1 writer and holder at ss_cold in their drawn sizes. ``python -m pytest -s tests/test_ratio_model.py`` prints 62.43 uA against 65.19 uA for the writer, 59.82 uA against 68.59 uA for the holder, and a ratio of 1.044 against 0.950 (+9.8 %).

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

The margins are calibrated on the devices that were swept, and the model's error depends on device length. Keep these limits in mind when the rule passes a fight close to its margin.

* keeper.rise holds for keeper NMOS of about the boundary length (1.0 to 1.7 um at 0.3 um width). At the same W/L a shorter keeper is weaker in ngspice than one at the boundary, so the margin is conservative for it. A longer one is stronger, by 8 % at 3 um, which uses most of the 11 % between the boundary and the margin.
* keeper.fall holds for keeper PMOS up to about 0.4 um long, for the same reason. Its error grows with length too, from 5 % at 0.13 um to 69 % at 0.6 um.
* A keeper at 0.13 um length was not swept by width, because below about 0.2 um an lv PMOS hardly weakens as its width shrinks, so a sample's boundary can land below the kit's minimum width, where the model's ratio means nothing.
* Each boundary is for one writer. Other writers of the same ratio, such as a pull-down of another length or another transmission gate, were not run.

What was not run
----------------

* Mismatch at the two cold points that are not the worst, and at tt and ss.
* The warm corners (tt at 25 C and ss at 125 C) in the sweeps. On the flip bench at ss (125 C, VDDH 3.0 V) the drawn cell flips in 1.189 ns rising and 1.149 ns falling (``signoff sim CONFIG lsup_flip --corner ss``).
* Global process variation beyond the corners, other input slews than 50 ps, and other failure windows than 20 ns.
* The keeper latch and the half latch on extracted layout. Both are schematic benches, since neither cell is drawn yet.
* dcvsl.rise, restorer.rise and keeper fights on VDDH, which have no margin in ``dimrail/data/margins.toml``.
