* Pislew top level: slew-controlled 3.3 V / 1.8 V output driver with PVT calibration
*
* The calibration logic runs in d_cosim; the deck that instances pislew
* defines its model, pislew_ctrl_model, with the path of the Verilator build.

.subckt pislew DATA RESETn CLK VREF PAD READY VDD VDDIO VSS

* input buffer for DATA
* DATA passes once BIAS_OK is high, so PAD is held low until VMID and the mode have settled. The gate
* is a latch that is transparent only while DATA is low: it opens and closes on a low bit, so the
* first and last pulses at PAD are whole bits, never a runt that the cascode bias cannot follow.
XMDP1 data_b DATA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ small first stage, light load on the 200 ohm source
XMDN1 data_b DATA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ half the PMOS for a mid-rail threshold
XMGN bias_ok data_b gate_q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ latch pass, open while DATA is low
XMGP bias_ok DATA gate_q VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ latch pass, PMOS half
XMGIP gate_qb gate_q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ minimum inverter
XMGIN gate_qb gate_q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum inverter
XMGKP gate_q gate_qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ weak keeper, the pass overrides it
XMGKN gate_q gate_qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ weak keeper
XMDP2 data_s gate_qb VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ NOR series pull-up at 2x the old 6 um inverter
XMDP2B data_i data_b data_s VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ switching input next to the output
XMDN2 data_i data_b VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 as=1.305 ad=1.305 ps=9.58 pd=9.58 $ 4.5 um against the series pull-up: rise and fall within 15 ps from DATA
XMDN2B data_i gate_qb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ holds data_i low while the gate is shut; static, so small
Cwgate gate_q VSS 2f $ wire estimate

* clock buffer for the detectors and the logic
XMCP1 clk_b CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ light load on the 200 ohm source
XMCN1 clk_b CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ mid-rail threshold
XMCP2 clk_i clk_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ 150-250 ps edges: a sharper clock kicks the gates it drives over VDD
XMCN2 clk_i clk_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 as=0.218 ad=0.218 ps=2.08 pd=2.08 $ half the PMOS

* data path
XNOV data_i dp0 dn0 VDD VSS nonoverlap
XLSP dp0 dp VMID VDDIO VDD VSS level_shifter
XLSN dn0 dn VSS vrep VDD VSS level_shifter
XPDP dp ep2 ep3 ep4 ep5 hold pg1 pg2 pg3 pg4 pg5 pdat VMID VDDIO predriver_p
XPDN dn en_n0 en_n1 en_n2 en_n3 ng1 ng2 ng3 ng4 ng5 ndat vrep VDD VSS predriver_n
XOUT PAD pg1 pg2 pg3 pg4 pg5 ng1 ng2 ng3 ng4 ng5 pdat ndat mode33 hold VMID VDDIO VDD VSS output_stage

* P enables into the VMID..VDDIO domain
XLSE0 en_p0 ep2 VMID VDDIO VDD VSS level_shifter
XLSE1 en_p1 ep3 VMID VDDIO VDD VSS level_shifter
XLSE2 en_p2 ep4 VMID VDDIO VDD VSS level_shifter
XLSE3 en_p3 ep5 VMID VDDIO VDD VSS level_shifter

* bias and detectors
XBIAS VDDIO VDD VSS VMID mode33 bias_ok hold low iosw vddio_detector
XDETN go clk_i VREF ntrip VDD VSS pvt_detector_n
XDETP go clk_i VREF ptrip VDDIO VMID VDD VSS pvt_detector_p
XVMON VREF vref_ok VDD VSS vref_monitor
XREP vrep mode33 low iosw VMID VDD VDDIO VSS replica_rail

* wire estimates: long routes from the pre-drivers to the stage, and PAD
Cwpg1 pg1 VSS 60f $ wire estimate, 300 um of met2
Cwng1 ng1 VSS 60f $ wire estimate, 300 um of met2
Cwpad PAD VSS 100f $ wire estimate, stage to pad
Cwvmid VMID VSS 100f $ wire estimate, VMID spine
Cwdp dp VSS 20f $ wire estimate
Cwdn dn VSS 20f $ wire estimate
Cwvrep vrep VSS 40f $ wire estimate, 200 um of met2 from the rail to the N path

* calibration logic
* Each bridge input is also loaded by a kit inverter, and each bridge output
* drives a kit buffer, so no ideal element sits between analog nets.
XLCLK clk_i VSS VSS VDD VDD clk_ld sky130_fd_sc_hd__inv_1
XLRST RESETn VSS VSS VDD VDD rst_ld sky130_fd_sc_hd__inv_1
XLNT ntrip VSS VSS VDD VDD ntrip_ld sky130_fd_sc_hd__inv_1
XLPT ptrip VSS VSS VDD VDD ptrip_ld sky130_fd_sc_hd__inv_1
XLMD mode33 VSS VSS VDD VDD mode_ld sky130_fd_sc_hd__inv_1
XLBO bias_ok VSS VSS VDD VDD bias_ld sky130_fd_sc_hd__inv_1
XLVO vref_ok VSS VSS VDD VDD vref_ld sky130_fd_sc_hd__inv_1

* the logic's first gates behind the load inverters, with their wires; an
* unloaded kit inverter output overshoots VDD on every input edge
XLCLK2 clk_ld VSS VSS VDD VDD clk_ld2 sky130_fd_sc_hd__inv_1
XLRST2 rst_ld VSS VSS VDD VDD rst_ld2 sky130_fd_sc_hd__inv_1
XLNT2 ntrip_ld VSS VSS VDD VDD ntrip_ld2 sky130_fd_sc_hd__inv_1
XLPT2 ptrip_ld VSS VSS VDD VDD ptrip_ld2 sky130_fd_sc_hd__inv_1
XLMD2 mode_ld VSS VSS VDD VDD mode_ld2 sky130_fd_sc_hd__inv_1
XLBO2 bias_ld VSS VSS VDD VDD bias_ld2 sky130_fd_sc_hd__inv_1
Cwclk1 clk_ld VSS 5f $ wire estimate
Cwclk2 clk_ld2 VSS 5f $ wire estimate
Cwrst1 rst_ld VSS 5f $ wire estimate
Cwrst2 rst_ld2 VSS 5f $ wire estimate
Cwnt1 ntrip_ld VSS 5f $ wire estimate
Cwnt2 ntrip_ld2 VSS 5f $ wire estimate
Cwpt1 ptrip_ld VSS 5f $ wire estimate
Cwpt2 ptrip_ld2 VSS 5f $ wire estimate
Cwmd1 mode_ld VSS 5f $ wire estimate
Cwmd2 mode_ld2 VSS 5f $ wire estimate
Cwbo1 bias_ld VSS 5f $ wire estimate
Cwbo2 bias_ld2 VSS 5f $ wire estimate

AIN [clk_i RESETn ntrip ptrip mode33 bias_ok vref_ok] [d_clk d_rst d_ntrip d_ptrip d_mode d_bias d_vref] pislew_adc
ACTRL [d_clk d_rst d_ntrip d_ptrip d_mode d_bias d_vref]
+ [d_go d_ready d_enn3 d_enn2 d_enn1 d_enn0 d_enp3 d_enp2 d_enp1 d_enp0] pislew_ctrl_model
AOUT [d_go d_ready d_enn3 d_enn2 d_enn1 d_enn0 d_enp3 d_enp2 d_enp1 d_enp0]
+ [go_a ready_a enn3_a enn2_a enn1_a enn0_a enp3_a enp2_a enp1_a enp0_a] pislew_dac

XBGO go_a VSS VSS VDD VDD go sky130_fd_sc_hd__buf_2
XBRDY ready_a VSS VSS VDD VDD READY sky130_fd_sc_hd__buf_2
XBN0 enn0_a VSS VSS VDD VDD en_n0 sky130_fd_sc_hd__buf_2
XBN1 enn1_a VSS VSS VDD VDD en_n1 sky130_fd_sc_hd__buf_2
XBN2 enn2_a VSS VSS VDD VDD en_n2 sky130_fd_sc_hd__buf_2
XBN3 enn3_a VSS VSS VDD VDD en_n3 sky130_fd_sc_hd__buf_2
XBP0 enp0_a VSS VSS VDD VDD en_p0 sky130_fd_sc_hd__buf_2
XBP1 enp1_a VSS VSS VDD VDD en_p1 sky130_fd_sc_hd__buf_2
XBP2 enp2_a VSS VSS VDD VDD en_p2 sky130_fd_sc_hd__buf_2
XBP3 enp3_a VSS VSS VDD VDD en_p3 sky130_fd_sc_hd__buf_2

* Bridge delays are set, since XSPICE defaults to 1 ns.
.model pislew_adc adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p)
.model pislew_dac dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p input_load=1f)

.ends pislew
