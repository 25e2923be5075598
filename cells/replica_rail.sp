* replica_rail: supply of the N path's delay stages, a copy of the P side's VDDIO - VMID
* In the 3.3 V mode VMID sits at VDDIO/2, so VMID itself is VDDIO - VMID to within twice
* the VMID error, and VREP takes it through a PMOS switch. Once the 1.8 V mode is decided
* (LOW), VMID is near 0 and VREP is VDDIO. Before that, VREP is VDD.
* Junction areas: nf=1, as=ad=0.29*w, ps=pd=2*(w+0.29); nf>=2, as=ad=0.29*w*(nf+2)/(2*nf),
* ps=pd=(nf+2)*(w/nf+0.29).
.subckt replica_rail VREP MODE33 LOW IOSW VMID VDD VDDIO VSS

* mode, on VDD
XMMP1 M18 MODE33 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ minimum inverter
XMMN1 M18 MODE33 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum inverter

* GX = max(VDD, VREP), the well and the gate-off level of the VDD switch
XMGD GX VREP VDD GX sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ on when VDD is the higher
XMGR GX VDD VREP GX sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ on when VREP is the higher
XMGK GX VSS VDD GX sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ holds GX at VDD while the rails are within a threshold: GX had floated a diode under VDD, and the VDD switch stayed on in the 3.3 V mode
XCGX VSS GX VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=5 nf=2 as=5.8 ad=5.8 ps=41.16 pd=41.16 $ 0.85 pF: VREP's steps kick GX through the switch's well, which XMGK alone restores slowly

* VDD switch wanted: neither mode decided
XMDP1 DA MODE33 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ NOR series PMOS, 2x for the stack
XMDP2 M18D LOW DA VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ NOR series PMOS, 2x for the stack
XMDN1 M18D MODE33 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum NOR pull-down
XMDN2 M18D LOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum NOR pull-down

* gate of the VDD switch, on GX so that it turns the switch fully off whichever rail is higher
XMGP G18 M18D GX GX sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ minimum inverter
XMGN G18 M18D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum inverter

* switches
* With VDD absent M18 is low, so the VMID switch is on and VREP rests at VMID; G18 then
* sits at GX = VREP, and the VDD switch keeps VMID out of the absent VDD.
XMSM VREP M18 VMID VREP sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=12 as=10.15 ad=10.15 ps=74.06 pd=74.06 $ 3.3 V mode: Vsg = VMID, wide so VREP returns to VMID between edges
XMSD VREP G18 VDD GX sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=12 as=10.15 ad=10.15 ps=74.06 pd=74.06 $ until a mode is decided
* VDDIO switch, 1.8 V mode only: IOSW sits at VMID, near 0, there and at VDDIO otherwise. The
* cascode on VMID keeps the pair's middle node a threshold over VMID, so neither device sees
* VDDIO - VREP, which reached 2.19 V with one device as VDD arrived after VDDIO (power_up_vddio_first)
XMSIO VW IOSW VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24 as=18.85 ad=18.85 ps=137.54 pd=137.54 $ twice the other switches, two in series
XMSIC VREP VMID VW VW sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24 as=18.85 ad=18.85 ps=137.54 pd=137.54 $ cascode, n-well at VW

* decoupling
* VREP still steps by up to 0.1 V at ff_hot, mostly charge that the replica shifter's precharge
* pushes in from VDD when VDD is the higher rail; the P path's own rail sits on 63 pF.
XCR1 VSS VREP VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=5 nf=12 as=20.3 ad=20.3 ps=144.06 pd=144.06 $ 5 pF MOS capacitor
XCR2 VSS VREP VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=5 nf=12 as=20.3 ad=20.3 ps=144.06 pd=144.06 $ 5 pF MOS capacitor
.ends replica_rail
