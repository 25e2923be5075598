Design review of the Pislew plan
================================

Two readings of the plan, with no simulation, found the cases below. Each was
worked through with the plan's own numbers and held against the plan as it
stood. The fix is what the design carries now, or the reason there is none
yet. The status of each test is kept in the Review table.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A cascode with a fixed gate conducts only once its source is a threshold past the gate, so at VDDIO 3.63 V MP2 sees 2.3-3.0 V and MN2 2.1-2.6 V at the start of every edge.
     - high
     - Dynamic cascode gates: PB drops while PAD is low and PG1's edge dips it further; NB rises while PAD is high and NDAT lifts it.
     - top33 ``vpeak_v`` at every corner; the output-stage bench prints the peak per device.
   * - R2
     - A P detector on VDD misreads the P legs, which run on VDDIO - VMID: at a supply crossing a whole code step is lost and duty falls to about 39%.
     - high
     - The P ramp current comes from a replica P leg between VDDIO and VMID.
     - Project rows ``duty33_cross_low_io`` and ``duty33_cross_high_io``.
   * - R3
     - The duty budget of the first draft summed to 0.7 ns against the 0.6 ns that 44% allows.
     - medium
     - Legs of 1:2:4:8 units, pre-drivers matched within 50 ps, a replica shifter in the N path, every term budgeted.
     - duty33, duty18 and their mismatch rows; block benches of the shifter and pre-drivers.
   * - R4
     - Clamps gated by the data drive PAD through the cascodes and dump about 10 pC a fall into VMID.
     - medium
     - Clamps engaged by PAD's level, off in 1.8 V mode.
     - Output-stage bench with every leg off while PDAT and NDAT toggle (not built yet).
   * - R5
     - VMID overruns its 185 mV margin at 3.63 V (tolerance, ripple, follower shift and PAD coupling add to 225-305 mV).
     - medium
     - A 120 mV budget, 100 pF of decoupling, a push-pull follower pair.
     - Project row ``vmid_error33``; VMID ripple with PAD toggling (not built yet).
   * - R6
     - A VMID held near 0 V until a late MODE33 leaves 2.4-2.8 V across the decap and the P side; a high VREF would hold the 1.8 V mode at 3.63 V.
     - high
     - MODE33 from VDDIO against VDD; VMID kept inside [VDDIO - 1.9, 1.9] V on the ramp.
     - Project row ``vmid_window33``; power-up in both orders (not built yet).
   * - R7
     - At VDD 1.62 V with VDDIO 3.63 V, an N-side gate or clamp at VDD leaves 2.01 V to PAD.
     - medium
     - NB and the Y clamp rest at VMID-domain levels.
     - Project row ``vpeak33_cross_high_io``.
   * - R8
     - A stuck comparator or a missing VREF reads as fast silicon; a timeout took the middle code; MODE33 was read once.
     - medium
     - Fault below 16 counts (middle code, READY low), all legs on a timeout, recalibration on a MODE33 change.
     - The logic bench (``logic`` rows); a whole-circuit run without VREF (not built yet).
   * - R9
     - Repeating the whole-circuit runs extracted did not fit CI's 30 minutes.
     - low
     - One configuration of kind models; a whole-circuit run under 2 minutes at ss_hot.
     - CI prints its own time.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - Slew and peak voltage are judged only on the schematic: routing capacitance on X or Y at ff_cold can delay a clamp and put 2.1 V on MP2 while every row stays green.
     - high
     - The extracted output stage, with its real pre-drivers and calibrated codes, is to carry the slew rows of both modes and the 3.3 V peak voltage at every corner; schematic runs keep their wire estimates. The stage is not drawn yet, so this stands on the pending list.
     - Not built yet.
   * - S2
     - The P and N paths run on independent supplies. At VDD 1.98 V with VDDIO 2.97 V the N path is 0.39 ns faster than the P path, so duty and the dead time suffer.
     - high
     - Run at the crossings first; if they fail, run the N shifter and pre-driver from a rail equal to VDDIO - VMID.
     - Project rows ``duty33_cross_low_io`` and ``duty33_cross_high_io``.
   * - S3
     - With a cascode per leg and its well on its own middle node, a disabled leg's well is forward-biased by PAD at each transition.
     - high
     - One cascode a side carries every leg, its well on the shared node X (Y), which stays above (below) PAD whenever the side conducts.
     - Project row ``well_fwd33``.
   * - S4
     - No corner separates N from P process, so a count-to-code map fitted at tt, ss and ff hides a skewed part and even crossed enables.
     - medium
     - Rows at the kit's sf and fs corners, both temperatures, low VDD. They come with the corner work.
     - Not built yet.
   * - S5
     - A MODE33 change recalibrates while VDDIO is still ramping, and the code taken then stays.
     - medium
     - A MODE33 change keeps READY low until the next RESETn; RESETn may rise only once both supplies are in range.
     - Logic bench case "MODE33 change drops READY".
   * - S6
     - BIAS_OK cannot hold the P legs off while VDD is absent: nothing in the P path receives it, and the data shifter may settle either way.
     - high
     - A hold-off input to predriver_p in the VMID..VDDIO domain, driven by the VDDIO detector without VDD. Not built yet.
     - Power-up with VDDIO first (not built yet).

Cases found in operation
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - DATA toggling through calibration adds a P step; at ss_hot, VDD 1.62 V with VDDIO 3.63 V, the duty cycle reaches 56.7 %.
     - low
     - P steps traded for N counts past full N drive.
     - Row ``duty33_busy_cross_high_io``.
