* level_shifter: 0..VDD to VMID..VDDIO, non-inverting, stress-safe cross-coupled latch
* A latch between VDDIO and VMID (MP1, MN5) holds HA = NOT IN, HB = IN. Each side is
* pulled down from the core through a four-device stack
*   H - MPC (gate VMID) - M - MNC (diode) - Z - MNK (gate VK) - Y - MNI (gate IN) - VSS
* MPC blocks the stack while H rests at VMID. MNC is a diode, so M stays a threshold above Z:
* when MPC starves near H = VMID + |Vtp| and Z falls to ground, M stops 0.6-0.9 V up, and MPC
* and the H-gated devices stay under 2 V. MNI sets the current; MPP precharges Y to VDD when
* the side is released, lifting Z and M before H rises.
* The stack leaves H stalled near VMID + |Vtp|. MNF finishes it to VMID. Its gate is HAS
* (HBS), from a sensor inverter (MPE, MNE) that trips high and so reads the stall as low, and
* MNG keeps it to the window in which H was recently high (HAD3, HBD3). The edge assist below
* pulls the other node up in the same window.
* The diode's threshold would add to MPC's in the low modes (replica, 1.8 V), where it slows
* the pull, so those modes also pull M through a second path
*   M - MNL (gate H) || MND (gate GM = max(VDD, VMID)) - ZL - MNM (gate VK) - YL - MNS (gate GKM) - Y
* MNS is open in the 3.3 V mode (GKM = 0), so that path cannot take M down there; its nodes follow
* M, and MPQ holds YL at VMID while the side is released.
* With VDD absent the released side's Z still sits a few tenths of a volt under VDDIO, so MNK's
* gate and Y need a floor that does not come from VDD. MNK's gate is VK (VMID in the 3.3 V mode,
* VDD once it is a threshold above VMID, and VDD in the low modes), and MPP is fed through MPB,
* which A opens only once VDD is up, so Y is not drained into the unpowered rail.
* NMOS above Y sit in isolated p-wells (deep n-well at VDDIO) with bulk at source or VMID;
* MPC's n-well is its source H. The same cell with VMID=VSS, VDDIO=VDD is the N path's
* delay replica.
* Junction areas: nf=1, as=ad=0.29*w, ps=pd=2*(w+0.29).
.subckt level_shifter IN OUT VMID VDDIO VDD VSS
* core-side input: side B from one inverter, side A from two (balances rise and fall)
XMNI0 INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.189 ad=0.189 ps=1.88 pd=1.88 $ small input load
XMPI0 INB IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ 2x N
XMNI1 IND INB VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.189 ad=0.189 ps=1.88 pd=1.88 $ unit
XMPI1 IND INB VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ 2x N
* GM = max(VDD, VMID): the higher supply passes, the other PMOS is off
XMPGD GM VMID VDD GM sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ on when VDD is the higher
XMPGM GM VDD VMID GM sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ on when VMID is the higher
* VK: core cascode gate, alive without VDD
XMPGK GKM VMID VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ GKM = NOT VMID: VDD in the low modes, 0 in the 3.3 V mode or with VDD absent
XMNGK GKM VMID VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as its PMOS, static
XMPKM VK GKM VMID VK sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ VMID keeper, weak: it gives way where XMPKD conducts
XMPKD VK VMID VDD VK sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ VDD once it is a threshold above VMID; never pulls VK under VMID on the VDD ramp
XCK VK VMID sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 0.2 pF to VMID: takes MNK's gate kicks and carries VK up the VDDIO ramp, faster than the keeper
* precharge supply, blocked while VDD is absent or low
XMPA A VDD VMID VMID sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ A = VMID until VDD passes about VMID - 0.7 V; lvt to trip late
XMNA A VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ weak against XMPA, so A trips late on the ramp
XMPB PS A VDD VK sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ series with both MPP, 10x: keeps the precharge edge
* YL hold supply: VMID in the 3.3 V mode, open in the low modes, where YL would drain into VMID = VSS.
* Not PS, which sits at VDD on its ramp, more than 2 V under ZL.
XMPQ VQ GKM VMID VK sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ off in the low modes
* side A stack: pulls HA down while IN is high
XMNIA YA IND VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 as=0.464 ad=0.464 ps=3.78 pd=3.78 $ current-setting input device
XMPPA YA IND PS VK sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ precharge, small; n-well on VK, since Y outlives VDD
XMPQA YLA IND VQ VK sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ holds YL at VMID while MNS is off
XMNKA ZA VK YA YA sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ core cascode, wide: small Vgs keeps Y up
XMNCA MA MA ZA ZA sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ diode: M stays a threshold above Z, so nothing collapses under a high H
XMNLA MA HA ZLA ZLA sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ low-mode path, gate follows H
XMNDA MA GM ZLA ZLA sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ low-mode path: gate at max(VDD,VMID)
XMNMA ZLA VK YLA YLA sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ low-mode cascode, as MNK
XMNSA YLA GKM YA VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ low-mode switch: off in the 3.3 V mode
XMPCA MA VMID HA HA sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ blocks the stack at H=VMID, wide
* side B stack: pulls HB down while IN is low
XMNIB YB INB VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 as=0.464 ad=0.464 ps=3.78 pd=3.78 $ as side A
XMPPB YB INB PS VK sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as side A
XMPQB YLB INB VQ VK sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as side A
XMNKB ZB VK YB YB sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as side A
XMNCB MB MB ZB ZB sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ as side A
XMNLB MB HB ZLB ZLB sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as side A
XMNDB MB GM ZLB ZLB sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as side A
XMNMB ZLB VK YLB YLB sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as side A
XMNSB YLB GKM YB VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ as side A
XMPCB MB VMID HB HB sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ as side A
* latch between VDDIO and VMID
XMP1A HA HB VDDIO VDDIO sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ weak enough for the stack to win
XMP1B HB HA VDDIO VDDIO sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as A
XMN5A HA HB VMID VMID sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ finishes H down to VMID
XMN5B HB HA VMID VMID sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as A
* high-domain edge assist. After HB falls (IN low), HA is pulled up for about three
* inverter delays by MPSA+MPWA; after HA falls, HB likewise. The window closes before the
* next edge, so the assist never fights a stack. First inverters trip high (strong P) to
* see the partial fall that the stack makes. OUT = NOT HA is side B's first inverter.
XMPOA OUT HA VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ output, trips high; drives the pre-driver
XMNOA OUT HA VMID VMID sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ output, trips high; drives the pre-driver
XMPOB HBN HB VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as OUT, on HB
XMNOB HBN HB VMID VMID sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ as OUT, on HB
XMPAD1 HAD1 OUT VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ window delay
XMNAD1 HAD1 OUT VMID VMID sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ window delay
XMPAD2 HAD2 HAD1 VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ window delay
XMNAD2 HAD2 HAD1 VMID VMID sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ window delay
XMPAD3 HAD3 HAD2 VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ window delay
XMNAD3 HAD3 HAD2 VMID VMID sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ window delay
XMPAD4 HAND HAD3 VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ window delay
XMNAD4 HAND HAD3 VMID VMID sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ window delay
XMPBD1 HBD1 HBN VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ window delay
XMNBD1 HBD1 HBN VMID VMID sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ window delay
XMPBD2 HBD2 HBD1 VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ window delay
XMNBD2 HBD2 HBD1 VMID VMID sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ window delay
XMPBD3 HBD3 HBD2 VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ window delay
XMNBD3 HBD3 HBD2 VMID VMID sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ window delay
XMPBD4 HBND HBD3 VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ window delay
XMNBD4 HBND HBD3 VMID VMID sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ window delay
XMPWB HBW HAND VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ window: on while HA was recently high
XMPSB HB HA HBW VDDIO sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ strike: follows HA's fall, low threshold
XMPWA HAW HBND VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ window: on while HB was recently high
XMPSA HA HB HAW VDDIO sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ strike: follows HB's fall, low threshold
XMPEA HAS HA VDDIO VDDIO sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ stall sensor: HAS = NOT HA, trips high, lvt
XMNEA HAS HA VMID VMID sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ stall sensor
XMNFA HA HAS HAF VMID sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ finish: takes H from the stall to VMID
XMNGA HAF HAD3 VMID VMID sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ window: on while HA was recently high
XMPEB HBS HB VDDIO VDDIO sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as side A
XMNEB HBS HB VMID VMID sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as side A
XMNFB HB HBS HBF VMID sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as side A
XMNGB HBF HBD3 VMID VMID sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as side A
.ends level_shifter
