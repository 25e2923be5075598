# Review table

Each finding of the plan's first review, the test or run that shows it closed, and where it stands. Figures come from the sign-off run named STATUS_RUN on the schematic (no layout is drawn yet). The failing cases themselves are described in the design review of the plan (`doc/design_review.rst`).

| finding | fix as built | test or run | status |
|---|---|---|---|
| R1 cascode overstress on every edge | PB follows PAD's level through a follower, dipped by PG1's edge through two MIM capacitors; NB mirrored from NDAT | row vpeak33 at every corner; `benches/output_stage.sp` prints the peak per device | R1_STATUS |
| R2 P detector blind to VDDIO - VMID | P replica leg between VDDIO and VMID, mirrored through a cascoded NMOS into the ground-referenced ramp | rows duty33_cross_low_io and duty33_cross_high_io | R2_STATUS |
| R3 duty budget | legs 1:2:4:8, pre-drivers matched, a replica shifter in the N path | rows duty33, duty18, duty33_mc, duty18_mc; block benches of the shifter and pre-drivers | R3_STATUS |
| R4 data-gated clamps drive PAD | clamps engaged by PAD's level, off in 1.8 V mode | output-stage bench with every leg off while PDAT and NDAT toggle | not built yet: the bench with all legs off is to come, so R4 is open |
| R5 VMID margin | 100 pF decoupling, push-pull followers, 120 mV budget | row vmid_error33; VMID ripple with the P side toggling | R5_STATUS |
| R6 VMID step on the VDDIO ramp | MODE33 from VDDIO against VDD (never VREF); VMID lifted on the ramp by a clamp | row vmid_window33; power-up in both orders | R6_STATUS |
| R7 N stack resting on VDD | NB and the Y clamp rest at VMID-domain levels | row vpeak33_cross_high_io | R7_STATUS |
| R8 calibration error paths | fault below 16 counts (middle code, READY low), all legs on a timeout, recalibration on a MODE33 change | rows logic_bench and logic_reset (`rtl/tb/pislew_ctrl_tb.sv`); a whole-circuit run without VREF | R8_STATUS |
| R9 CI time | one configuration of kind models; whole-circuit run under 2 minutes at ss_hot | CI prints its own time | R9_STATUS |
