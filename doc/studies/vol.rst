Pseudo-NMOS output level study
==============================

A pseudo-NMOS inverter pulls its output low through an NMOS against a PMOS load whose gate is held at 0 V. With the input high both devices conduct, so the output low level V_OL is set by the ratio of their strengths and never reaches 0 V. The lecture notes VLSI Circuits and Design, Ratioed and Pass-Transistor Logic (section Active Loads) give the hand estimate V_OL = (k_p / k_n) abs(V_DSATp). This page derives that estimate again for the sg13 devices, with parameters extracted from the kit models, and compares it with ngspice so that you know when you can size a ratioed load with it. The figures in the lecture notes come from another process and are not used here.

For sg13 devices the estimate is always low. It understates V_OL by 21 to 37 % with lv devices and by 9 to 19 % with hv devices, so a load sized with it gives a higher V_OL than intended.

You can reproduce every figure on this page with::

   python benches/studies/vol.py

The script makes 32 ngspice runs, four at a time, in build/studies/vol, and took 2 seconds on 8 cores. It prints each extracted device and each simulated level as it goes and then the tables below. It exits non-zero when a run fails or when an output cannot be read. Every figure on this page comes from this run, and because its inputs are fixed a second run prints the same figures. ``tests/test_vol_study.py`` extracts the lv devices at tt again, simulates the inverter at a load ratio of 0.3 and checks both levels against the results table within 5 %.

Circuit
-------

.. list-table:: Inverter devices
   :header-rows: 1

   * - Device
     - Model
     - Fingers
     - Gate
     - Source and body
   * - Pull-down
     - sg13_lv_nmos (lv) or sg13_hv_nmos (hv)
     - 20
     - supply
     - 0 V
   * - Load
     - sg13_lv_pmos (lv) or sg13_hv_pmos (hv)
     - 2, 4, 6, 10, 15 or 20
     - 0 V
     - supply

Every finger is 1 um wide at the kit length of its family (0.13 um for lv and 0.45 um for hv) and is placed with the instance parameter m. The load ratio (W/L)_p / (W/L)_n is the number of load fingers over 20, so the six loads give ratios of 0.1, 0.2, 0.3, 0.5, 0.75 and 1.0. The devices are built from fingers because the current per square of sg13 devices changes with width. The ratio margin study (section Model against ngspice) finds 12 to 15 % more current per square in a 0.3 um hv PMOS than in the 1 um unit device. With fingers, each device is exactly the one whose parameters were extracted, so the comparison tests the formula and not width scaling.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Model section
     - Temperature
     - lv supply
     - hv supply
   * - tt
     - mos_tt
     - 25 C
     - 1.2 V
     - 3.3 V
   * - ss
     - mos_ss
     - 125 C
     - 1.08 V
     - 3.0 V

lv devices run from the lv supply and hv devices from the hv supply, both for the extraction and for the inverter. ngspice finds V_OL from an operating point (op) of the inverter with the kit models ``.lib cornerMOSlv.lib mos_<corner>`` or ``.lib cornerMOShv.lib mos_<corner>``. Every run has a folder of its own whose .spiceinit sets one thread.

Derivation
----------

The equation in the lecture notes follows the unified MOSFET model, which gives the drain current as::

   I_D = k' (W/L) (V_GT V_min - V_min^2 / 2) (1 + lambda V_DS)
   V_GT = V_GS - V_T
   V_min = min(V_GT, V_DS, V_DSAT)

For the PMOS every voltage is taken as a magnitude, and k = k' (W/L) for each device. With the input at V_DD the NMOS sees V_GS = V_DD and V_DS = V_OL, and the PMOS sees V_GS = V_DD and V_DS = V_DD - V_OL. The derivation assumes that the NMOS is in its linear region (V_OL below V_DSATn, so V_min = V_OL) and that the PMOS is velocity saturated (V_DD - V_OL above V_DSATp, so V_min = V_DSATp). Equating the two currents gives::

   k_n ((V_DD - V_Tn) V_OL - V_OL^2 / 2) (1 + lambda_n V_OL)
      = k_p ((V_DD - V_Tp) V_DSATp - V_DSATp^2 / 2) (1 + lambda_p (V_DD - V_OL))

This is the equation of the lecture notes with the channel-length modulation of both devices kept. The short form follows when V_OL is small against V_DD - V_Tn, V_DSATp is small against V_DD - V_Tp, the two thresholds are equal and lambda is 0::

   V_OL = (k_p / k_n) V_DSATp

As V_OL goes to 0, the short form differs from the full equation by the factor::

   F = (V_DD - V_Tp - V_DSATp / 2) / (V_DD - V_Tn) x (1 + lambda_p V_DD)

F is the part of the estimate that the short form drops, so a small V_OL is close to F (k_p / k_n) V_DSATp. The results table gives F times the short form beside it, and two other solutions for comparison. The long-channel form has no velocity saturation, with the PMOS saturated at its own V_GT and lambda at 0, and it keeps the quadratic term of the NMOS::

   V_OL = V_GTn - sqrt(V_GTn^2 - (k_p / k_n) V_GTp^2)

The unified solution is the V_OL at which the two full unified-model currents, lambda included, are equal, with the NMOS and PMOS each in whichever region V_min selects. The script finds it by bisection.

Extraction
----------

Each device is simulated as one 1 um finger with its source and body at 0 V, so a PMOS sees negative gate and drain levels. Two DC sweeps in 10 mV steps are run.

* The transfer sweep holds V_DS at 50 mV and sweeps V_GS from 0 V to the supply. V_T is found by linear extrapolation at the highest gm. The tangent at that point is extended to zero current, and 25 mV (half of V_DS) is taken off, as the linear-region equation requires.
* The output sweep holds V_GS at the supply and sweeps V_DS from 0 V to the supply. k' is solved from the linear-region equation at V_DS = 50 mV. A straight line is fitted through the upper half of the curve, from half the supply to the supply. Its intercept at 0 V is the saturation current without channel-length modulation, and its slope over its intercept is lambda. V_DSAT is the root below V_GT of k' (W/L) (V_GT V_DSAT - V_DSAT^2 / 2) = intercept.

This extraction makes the model exact at the two biases that the derivation uses, the NMOS near V_DS = 0 and the PMOS in saturation, both with the gate at the supply. Between them the model's sharp corner at V_DSAT cannot follow the soft knee of the real device, and overstates the current there by 21 to 25 %. The table gives this worst error and the V_DS at which it occurs. A least-squares fit over the whole curve spreads that error over the two biases instead, so the comparison would then measure the fit as much as the formula.

.. list-table:: Extracted parameters, one 1 um finger
   :header-rows: 1

   * - Device
     - Corner
     - Supply (V)
     - V_T (V)
     - k' (uA/V^2)
     - V_DSAT (V)
     - lambda (1/V)
     - Worst model error (%)
     - At V_DS (V)
   * - sg13_lv_nmos
     - tt
     - 1.20
     - 0.548
     - 283.7
     - 0.276
     - 0.253
     - +23.7
     - 0.27
   * - sg13_lv_pmos
     - tt
     - 1.20
     - 0.471
     - 93.5
     - 0.351
     - 0.442
     - +21.4
     - 0.35
   * - sg13_hv_nmos
     - tt
     - 3.30
     - 0.644
     - 114.8
     - 0.796
     - 0.053
     - +25.0
     - 0.79
   * - sg13_hv_pmos
     - tt
     - 3.30
     - 0.641
     - 35.2
     - 0.968
     - 0.108
     - +23.6
     - 0.97
   * - sg13_lv_nmos
     - ss
     - 1.08
     - 0.536
     - 220.3
     - 0.232
     - 0.275
     - +24.5
     - 0.23
   * - sg13_lv_pmos
     - ss
     - 1.08
     - 0.461
     - 75.1
     - 0.304
     - 0.457
     - +21.3
     - 0.30
   * - sg13_hv_nmos
     - ss
     - 3.00
     - 0.651
     - 82.7
     - 0.785
     - 0.077
     - +24.2
     - 0.78
   * - sg13_hv_pmos
     - ss
     - 3.00
     - 0.581
     - 23.4
     - 0.919
     - 0.128
     - +22.0
     - 0.92

From tt to ss, V_T moves by 0.06 V at most, while k' falls by 20 % (lv PMOS) to 34 % (hv PMOS). The lv devices have a lambda of 0.25 to 0.46 per volt, far from the lambda of 0 that the short form assumes.

.. list-table:: Factor that the short form drops
   :header-rows: 1

   * - Family
     - Corner
     - F
   * - lv
     - tt
     - 1.299
   * - lv
     - ss
     - 1.281
   * - hv
     - tt
     - 1.112
   * - hv
     - ss
     - 1.155

Results
-------

The error is the short form less ngspice, in mV and in percent of ngspice. Every column uses the parameters above.

.. list-table:: Output low level, short form against ngspice
   :header-rows: 1

   * - Family
     - Corner
     - Ratio
     - Short form (mV)
     - F x short form (mV)
     - Long-channel (mV)
     - Unified (mV)
     - ngspice (mV)
     - Error (mV)
     - Error (%)
   * - lv
     - tt
     - 0.1
     - 11.6
     - 15.0
     - 13.6
     - 15.1
     - 14.9
     - -3.3
     - -22.2
   * - lv
     - tt
     - 0.2
     - 23.2
     - 30.1
     - 27.5
     - 30.3
     - 30.1
     - -7.0
     - -23.1
   * - lv
     - tt
     - 0.3
     - 34.7
     - 45.1
     - 41.6
     - 45.6
     - 45.8
     - -11.0
     - -24.1
   * - lv
     - tt
     - 0.5
     - 57.9
     - 75.2
     - 71.1
     - 76.7
     - 78.8
     - -20.8
     - -26.5
   * - lv
     - tt
     - 0.75
     - 86.9
     - 112.8
     - 110.1
     - 116.3
     - 124.7
     - -37.8
     - -30.3
   * - lv
     - tt
     - 1
     - 115.8
     - 150.5
     - 152.1
     - 157.0
     - 178.8
     - -63.0
     - -35.2
   * - lv
     - ss
     - 0.1
     - 10.4
     - 13.3
     - 12.1
     - 13.4
     - 13.1
     - -2.7
     - -20.8
   * - lv
     - ss
     - 0.2
     - 20.8
     - 26.6
     - 24.6
     - 26.8
     - 26.6
     - -5.8
     - -21.9
   * - lv
     - ss
     - 0.3
     - 31.1
     - 39.9
     - 37.3
     - 40.5
     - 40.5
     - -9.3
     - -23.0
   * - lv
     - ss
     - 0.5
     - 51.9
     - 66.5
     - 63.8
     - 68.2
     - 70.0
     - -18.2
     - -25.9
   * - lv
     - ss
     - 0.75
     - 77.8
     - 99.7
     - 99.1
     - 103.8
     - 112.1
     - -34.3
     - -30.6
   * - lv
     - ss
     - 1
     - 103.8
     - 132.9
     - 137.4
     - 140.7
     - 163.5
     - -59.7
     - -36.5
   * - hv
     - tt
     - 0.1
     - 29.7
     - 33.0
     - 41.1
     - 33.0
     - 32.7
     - -3.0
     - -9.3
   * - hv
     - tt
     - 0.2
     - 59.3
     - 65.9
     - 82.9
     - 66.2
     - 65.7
     - -6.4
     - -9.7
   * - hv
     - tt
     - 0.3
     - 89.0
     - 98.9
     - 125.3
     - 99.5
     - 99.1
     - -10.1
     - -10.2
   * - hv
     - tt
     - 0.5
     - 148.3
     - 164.9
     - 212.5
     - 166.5
     - 167.6
     - -19.3
     - -11.5
   * - hv
     - tt
     - 0.75
     - 222.4
     - 247.3
     - 326.0
     - 251.0
     - 258.1
     - -35.6
     - -13.8
   * - hv
     - tt
     - 1
     - 296.6
     - 329.7
     - 445.3
     - 336.6
     - 356.7
     - -60.2
     - -16.9
   * - hv
     - ss
     - 0.1
     - 26.0
     - 30.0
     - 35.5
     - 30.0
     - 29.7
     - -3.8
     - -12.6
   * - hv
     - ss
     - 0.2
     - 51.9
     - 60.0
     - 71.5
     - 60.2
     - 59.7
     - -7.8
     - -13.1
   * - hv
     - ss
     - 0.3
     - 77.9
     - 90.0
     - 108.0
     - 90.4
     - 90.1
     - -12.2
     - -13.6
   * - hv
     - ss
     - 0.5
     - 129.8
     - 150.0
     - 183.1
     - 151.1
     - 152.5
     - -22.6
     - -14.8
   * - hv
     - ss
     - 0.75
     - 194.7
     - 225.0
     - 280.7
     - 227.5
     - 234.2
     - -39.4
     - -16.8
   * - hv
     - ss
     - 1
     - 259.7
     - 300.0
     - 383.1
     - 304.6
     - 321.8
     - -62.1
     - -19.3

The short form is low at every point. At a ratio of 0.1, where its assumptions hold best, it is 21 to 22 % low for lv devices and 9 to 13 % low for hv devices, and the factor F accounts for nearly all of that. F times the short form is within 1.5 % of ngspice up to a ratio of 0.3 and at most 5 % low at 0.5. The error of the short form grows with the ratio, to 35 to 37 % (lv) and 17 to 19 % (hv) at 1.0. There the V_OL^2 / 2 term of the NMOS, which the short form also drops, is no longer small, because V_OL reaches 65 to 70 % of V_DSATn for lv devices and 41 to 45 % for hv devices.

The unified solution is within 3 % of ngspice up to a ratio of 0.5 in both families and at both corners. At 1.0 it is 5 to 6 % low for hv devices and 12 to 14 % low for lv devices, because the NMOS then works near its knee, where the model overstates its current.

The long-channel form is 8 to 16 % low for lv devices and 19 to 27 % high for hv devices. For lv devices it is closer than the short form only because two errors cancel. It overstates the PMOS current by ignoring velocity saturation and understates it by ignoring lambda.

Where the short form holds
--------------------------

.. list-table:: Load ratios at which the short form is within 10 % or within 20 mV of ngspice
   :header-rows: 1

   * - Family
     - Corner
     - Within 10 %
     - Within 20 mV
   * - lv
     - tt
     - none
     - 0.1 to 0.3
   * - lv
     - ss
     - none
     - 0.1 to 0.5
   * - hv
     - tt
     - 0.1 and 0.2
     - 0.1 to 0.5
   * - hv
     - ss
     - none
     - 0.1 to 0.3

The short form is within 10 % of ngspice only for hv devices at tt, up to a ratio of 0.2. It meets the 20 mV window at small ratios only because V_OL is small there, while its relative error stays at 9 % or more. It holds by neither measure at a ratio of 0.75 or 1.0.

Because the short form understates V_OL, a load sized with it must be checked. For ratios up to 0.5 you can multiply it by F from the table above or use the unified solution, which are at most 5 % from ngspice there. For larger ratios, simulate the circuit.

What was not run
----------------

Only the tt and ss corners listed above were run. The ff, sf and fs corners, the cold points of the ratio rule and mismatch were not run. Every device was built from 1 um fingers, so other widths, including the narrow devices of the di\_ cells, are not covered. The pull-down and the load were always of the same family. A pull-down of several series or parallel devices, as in a pseudo-NMOS NOR, was not simulated, and neither were switching delays or the static current. The numerical examples of the lecture notes were not checked.
