# Review table

Each finding of the plan's first review, the test or run that shows it closed, and where it stands. Figures come from the sign-off run named `signoff run signoff/pislew.toml` of 2026-12-22 on the schematic (no layout is drawn yet). The failing cases themselves are described in the Design review of the Pislew plan.

| finding | fix as built | test or run | status |
|---|---|---|---|
| R1 cascode overstress on every edge | PB follows PAD's level through a follower, dipped by PG1's edge through two MIM capacitors; NB mirrored from NDAT | row vpeak33 at every corner; `benches/output_stage.sp` prints the peak per device | open: the stage peaks at 2.02 V at tt, the whole circuit at 2.15 V (level shifter) and 2.59 V at ff_hot; pending |
| R2 P detector blind to VDDIO - VMID | P replica leg between VDDIO and VMID, mirrored through a cascoded NMOS into the ground-referenced ramp | rows duty33_cross_low_io and duty33_cross_high_io | open: 44.4 % at VDD 1.98 V with VDDIO 2.97 V, 56.9 % at VDD 1.62 V with VDDIO 3.63 V (tt); pending |
| R3 duty budget | legs 1:2:4:8, pre-drivers matched, a replica shifter in the N path | rows duty33, duty18, duty33_mc, duty18_mc; block benches of the shifter and pre-drivers | met on the schematic: 46.5-55.0 % over the corners (3.3 V), 48.0-51.3 % (1.8 V), 47.6 % worst over the mismatch run |
| R4 data-gated clamps drive PAD | clamps engaged by PAD's level, off in 1.8 V mode | output-stage bench with every leg off while PDAT and NDAT toggle | not built yet: the bench with all legs off is to come, so R4 is open |
| R5 VMID margin | 100 pF decoupling, push-pull followers, 120 mV budget | row vmid_error33; VMID ripple with the P side toggling | open: -55 mV at ff_cold and +37 mV at ss_cold against 30 mV; the ripple run is not built yet; pending |
| R6 VMID step on the VDDIO ramp | MODE33 from VDDIO against VDD (never VREF); VMID lifted on the ramp by a clamp | row vmid_window33; power-up in both orders | partly built: MODE33 follows VDDIO against VDD and VREF does not reach the detector, but VMID leaves its window by 0.31 V at tt on the ramp; power-up in both orders not built yet; pending |
| R7 N stack resting on VDD | NB and the Y clamp rest at VMID-domain levels | row vpeak33_cross_high_io | open: 2.29 V at the crossing (tt); pending |
| R8 calibration error paths | fault below 16 counts (middle code, READY low), all legs on a timeout, recalibration on a MODE33 change | rows logic_bench and logic_reset (`rtl/tb/pislew_ctrl_tb.sv`); a whole-circuit run without VREF | logic met: the bench covers a stuck comparator, a missing VREF, a timeout and a MODE33 change with no failure and no unknown output; the run without VREF is not built yet (pending) |
| R9 CI time | one configuration of kind models; whole-circuit run under 2 minutes at ss_hot | CI prints its own time | met so far: 90 s for a whole-circuit run at ss_hot, 9.6 minutes for the whole sign-off on 8 cores |
