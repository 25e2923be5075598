* vref_monitor: VREF_OK low while VREF is missing (below about a threshold voltage)
.subckt vref_monitor VREF VREF_OK VDD VSS
* sense: an NMOS on VREF against a weak PMOS load
XMS SENSE VREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ lvt: trips well under VREF, near the ramp comparators own trip level
XML SENSE VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ about 1 uA, a tenth of what XMS sinks at VREF 0.9 V
* output
XMIP VREF_OK SENSE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ minimum inverter, 2x PMOS
XMIN VREF_OK SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum inverter
.ends vref_monitor
