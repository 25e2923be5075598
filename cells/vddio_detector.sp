* vddio_detector: mid-rail bias VMID, mode and bias-ready flags from VDDIO and VDD
.subckt vddio_detector VDDIO VDD VSS VMID MODE33 BIAS_OK
* junction areas: as=ad=0.29*w, ps=pd=2*(w+0.29*nf) for w total width and nf fingers
* Stress: in 3.3 V mode every device sits between VDDIO and VMID, between VMID and VSS, or in
* 0..VDD; n-wells and isolated p-wells of the VMID devices are tied to VMID or M. Without VDD
* the 1.8 V sinks are off and VMID follows VDDIO/2 from VDDIO alone.
*
* VDDIO/2 reference: kit resistor divider, Thevenin 9 kohm so the bias branch moves M little
XRT VDDIO M M sky130_fd_pr__res_high_po_0p35 l=15            ; 18 kohm, body at M: 1.8 V at most to either end
XRB M VSS VSS sky130_fd_pr__res_high_po_0p35 l=15            ; 18 kohm
* class-AB bias: VN one NMOS Vgs over M, VP one PMOS Vsg under M; equal currents leave M in place
XRA VDDIO VN VN sky130_fd_pr__res_high_po_0p35 l=500         ; 560 kohm, about 2 uA
XMNB VN VN M M sky130_fd_pr__nfet_01v8 w=12.8 l=0.15 nf=2 as=3.712 ad=3.712 ps=26.18 pd=26.18          ; bias diode, 1:62 of XMNO; DIBL at the follower's 1.7 V Vds lifts the ratio
XMPB VP VP M M sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 as=9.28 ad=9.28 ps=66.32 pd=66.32               ; bias diode, 1:62 of XMPO
XMCP VSS VP VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 as=29 ad=29 ps=205.8 pd=205.8               ; 8 pF: holds VP against XMPO's gate coupling while VMID rises
XRBB VP VSS VSS sky130_fd_pr__res_high_po_0p35 l=500         ; 560 kohm, about 2 uA
* open-loop push-pull followers: about 0.5 mA class-AB current, no feedback
XMNO VDDIO VN VMID VMID sky130_fd_pr__nfet_01v8 w=800 l=0.15 nf=80 as=232 ad=232 ps=1646 pd=1646         ; NMOS follower sources VMID; wide: weak inversion at 0.5 mA
XMPO VSS VP VMID VMID sky130_fd_pr__pfet_01v8 w=2000 l=0.15 nf=200 as=580 ad=580 ps=4116 pd=4116         ; PMOS follower sinks the P side current; weak inversion for the least shift
* clamp: lifts M once VDDIO - M passes about 2 V, before MODE33 is decided; still too soft against XMSM
XMK1 VDDIO VDDIO K1 K1 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58            ; clamp diode; isolated p-well at its source
XMK2 K1 K1 K2 K2 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58                  ; clamp diode
XMK3 K2 K2 M M sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58                    ; clamp diode
* 1.8 V mode (LOW high): M and VMID pulled down; the sink on M is weak, so the clamp wins over it
XMSM M LOW VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58                  ; sink on M: holds M under 0.2 V against the divider's 0.1 mA
XMSV VMID LOW VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 as=4.64 ad=4.64 ps=33.16 pd=33.16          ; VMID sink: 1 mA of the P side under 0.2 V, limited to a few mA
* decoupling, 120 pF in 3.3 V mode, mostly to VSS; the VDDIO part is inverted in both modes
XMC1 VDDIO VMID VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=500 l=5 nf=50 as=145 ad=145 ps=1029 pd=1029        ; 20 pF VDDIO to VMID, plates 1.8 V apart at most; small, so a VDDIO ramp couples little
XMC2 VSS VMID VSS VSS sky130_fd_pr__nfet_01v8 w=2500 l=5 nf=250 as=725 ad=725 ps=5145 pd=5145            ; 100 pF VMID to VSS
* mode: VDDIO*9/25 against VDD/2, so MODE33 is VDDIO > 1.39*VDD (VDD + 0.62 V at 1.62 V, + 0.76 V at 1.98 V)
XRS1 VDDIO T2 T2 sky130_fd_pr__res_high_po_0p35 l=92.5       ; 104 kohm, 13 units, 1.9 V at most
XRS2 T2 T T sky130_fd_pr__res_high_po_0p35 l=20.5            ; 24 kohm, 3 units: T2 = 0.48 VDDIO
XRS3 T VSS VSS sky130_fd_pr__res_high_po_0p35 l=63.7         ; 72 kohm, 9 units: T = 0.36 VDDIO
XRU1 VDD U U sky130_fd_pr__res_high_po_0p35 l=88.9           ; 100 kohm
XRU2 U VSS VSS sky130_fd_pr__res_high_po_0p35 l=88.9         ; 100 kohm: U = VDD/2
XRBI VDD NB VSS sky130_fd_pr__res_high_po_0p35 l=140         ; 157 kohm, about 6 uA bias
XMBI NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58                  ; bias diode
XMT1 TL1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58                 ; tail, about 12 uA
XMA1 CA T TL1 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58                   ; pair, L=1 for a small offset
XMA2 CO U TL1 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58                   ; pair
XMA3 CA CA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58              ; mirror load, lvt for headroom at 1.62 V
XMA4 CO CA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58              ; mirror load
XMI1 LOW CO VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26       ; LOW = not CO
XMI2 LOW CO VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94       ; 2x for equal edges
XMI3 MODE33 LOW VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58          ; MODE33
XMI4 MODE33 LOW VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58          ; 2x for equal edges
* settled flags: OK33 when VMID > 0.48 VDDIO; OK18 when VMID is under about 0.45 V
XMT2 TL2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58                 ; tail
XMB1 CB VMID TL2 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58                ; pair, VMID up to 1.9 V on its gate
XMB2 CO2 T2 TL2 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58                 ; pair
XMB3 CB CB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58              ; mirror load
XMB4 CO2 CB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58             ; mirror load
XMI5 O33 CO2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26      ; inverter
XMI6 O33 CO2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94      ; 2x for equal edges
XMI7 OK33 O33 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26     ; OK33
XMI8 OK33 O33 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94     ; 2x for equal edges
XMO1 OK18 VMID VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58           ; OK18 falls once VMID is above about 0.45 V
XMO2 OK18 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42        ; weak pull-up, long L
* VDDIO present: T2 above an NMOS threshold (VDDIO above about 1.2 V), else OK18 is held low
XMV1 VPB T2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58           ; on once T2 = 0.48 VDDIO passes Vth
XMV2 VPB VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42         ; weak pull-up, long L
XMV3 OK18 VPB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58            ; OK18 low while VDDIO is absent
* BIAS_OK = (MODE33 and OK33) or (LOW and OK18), delayed about 80 ns for the last settling
XMQ1 BRB MODE33 Q1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26    ; AOI22
XMQ2 Q1 OK33 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26      ; AOI22
XMQ3 BRB LOW Q2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26       ; AOI22
XMQ4 Q2 OK18 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26      ; AOI22
XMQ5 BRB MODE33 Q3 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94    ; AOI22
XMQ6 BRB OK33 Q3 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94      ; AOI22
XMQ7 Q3 LOW VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94       ; AOI22
XMQ8 Q3 OK18 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94      ; AOI22
XMI11 BR BRB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26      ; inverter
XMI12 BR BRB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94      ; 2x for equal edges
XRD BR BD VSS sky130_fd_pr__res_high_po_0p35 l=90            ; 100 kohm delay resistor
XMCD VSS BD VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58               ; 0.8 pF delay capacitor
XMI13 BDB BD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26      ; inverter
XMI14 BDB BD VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94      ; 2x for equal edges
XMI15 BIAS_OK BDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; BIAS_OK
XMI16 BIAS_OK BDB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 ; 2x for equal edges
Cw1 M VSS 20f     ; wire estimate
Cw2 VN VSS 20f    ; wire estimate
Cw3 VP VSS 20f    ; wire estimate
.ends vddio_detector
