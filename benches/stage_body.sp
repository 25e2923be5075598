* Output-stage bench body, shared by stage33 and stage18; the including deck sets vio, ph, mode_v and vmid_network

* supplies: VDD first, then VDDIO; MODE33 rises once VDDIO is well up, as the VDDIO detector decides it
VVDD vdd 0 PWL(0 0 10n {vdd})
VVDDIO vddio 0 PWL(0 0 10n 0 40n {vio})
VMODE mode_src 0 PWL(0 0 30n 0 30.1n {mode_v})
RMODE mode_src mode33 200

* one slice per code: VMID source, pre-drivers from 200 ohm sources, the stage, the board load
* Data high means DN low, then DP low 200 ps later, as the non-overlap stage gives them.
.subckt stage_slice VDD VDDIO MODE33 VMID EP EN
VDP dp_src VMID PWL(0 0 10n 0 40n {ph} 80.2n {ph} 80.3n 0 95n 0 95.1n {ph}
+ 110.2n {ph} 110.3n 0 115n 0 115.1n {ph} 120.2n {ph} 120.3n 0 125n 0 125.1n {ph}
+ 130.2n {ph} 130.3n 0 135n 0 135.1n {ph} 140.2n {ph} 140.3n 0 145n 0 145.1n {ph})
VDN dn_src 0 PWL(0 0 10n {vdd} 80n {vdd} 80.1n 0 95.2n 0 95.3n {vdd}
+ 110n {vdd} 110.1n 0 115.2n 0 115.3n {vdd} 120n {vdd} 120.1n 0 125.2n 0 125.3n {vdd}
+ 130n {vdd} 130.1n 0 135.2n 0 135.3n {vdd} 140n {vdd} 140.1n 0 145.2n 0 145.3n {vdd})
RDP dp_src dp 200
RDN dn_src dn 200
XPDP dp EP EP EP EP VMID pg1 pg2 pg3 pg4 pg5 pdat VMID VDDIO predriver_p
XPDN dn EN EN EN EN ng1 ng2 ng3 ng4 ng5 ndat VDD VDD 0 predriver_n
XOUT pad pg1 pg2 pg3 pg4 pg5 ng1 ng2 ng3 ng4 ng5 pdat ndat MODE33 VMID VMID VDDIO VDD 0 output_stage
Cwpg1 pg1 0 60f
Cwng1 ng1 0 60f
Cwpad pad 0 100f
RPAD pad cap 5
CPAD cap 0 10p
.ends stage_slice

* code 0 (base legs alone) and code 15 (every leg), each on its own VMID
XVM0 vddio vmid0 vmid_network
XVM15 vddio vmid15 vmid_network
XC0 vdd vddio mode33 vmid0 vmid0 0 stage_slice
XC15 vdd vddio mode33 vmid15 vddio vdd stage_slice

.include $ROOT/cells/output_stage.sp
.include $ROOT/cells/predriver_p.sp
.include $ROOT/cells/predriver_n.sp

.options klu method=gear
.tran 20p 150n

.control
set stages = ( xc0.xout xc15.xout )
* device list
set devices1 = (
+ 1 xc0.xout.xmp11 v(xc0.xout.x) v(xc0.pg1) v(vddio) v(vddio)
+ 1 xc0.xout.xmp12 v(xc0.xout.x) v(xc0.pg2) v(vddio) v(vddio)
+ 1 xc0.xout.xmp13 v(xc0.xout.x) v(xc0.pg3) v(vddio) v(vddio)
+ 1 xc0.xout.xmp14 v(xc0.xout.x) v(xc0.pg4) v(vddio) v(vddio)
+ 1 xc0.xout.xmp15 v(xc0.xout.x) v(xc0.pg5) v(vddio) v(vddio)
+ 1 xc0.xout.xmp2 v(xc0.pad) v(xc0.xout.pb) v(xc0.xout.x) v(xc0.xout.x)
+ 1 xc0.xout.xmn11 v(xc0.xout.y) v(xc0.ng1) zero zero
+ 1 xc0.xout.xmn12 v(xc0.xout.y) v(xc0.ng2) zero zero
+ 1 xc0.xout.xmn13 v(xc0.xout.y) v(xc0.ng3) zero zero
+ 1 xc0.xout.xmn14 v(xc0.xout.y) v(xc0.ng4) zero zero
+ 1 xc0.xout.xmn15 v(xc0.xout.y) v(xc0.ng5) zero zero
+ 1 xc0.xout.xmn2 v(xc0.pad) v(xc0.xout.nb) v(xc0.xout.y) v(xc0.xout.y)
+ 1 xc0.xout.xmcx v(xc0.xout.x) v(xc0.xout.clx) v(vmid0) v(vmid0)
+ 1 xc0.xout.xmfx v(vddio) v(xc0.xout.nbh) v(xc0.xout.x) v(xc0.xout.x)
+ 1 xc0.xout.xmcy v(xc0.xout.y) v(xc0.xout.clyn) v(xc0.xout.cys) v(vdd)
+ 1 xc0.xout.xmcys v(xc0.xout.cys) v(xc0.xout.ycg) v(vmid0) v(vmid0)
+ 1 xc0.xout.xmcyg v(xc0.xout.ycg) v(vdd) zero zero
+ 1 xc0.xout.xmcyu v(xc0.xout.ycg) zero v(vmid0) v(vmid0)
+ 1 xc0.xout.xmml1p v(xc0.xout.vmlo) v(vmid0) v(vdd) v(vdd)
+ 1 xc0.xout.xmml1n v(xc0.xout.vmlo) v(vmid0) zero zero
+ 1 xc0.xout.xmml2p v(xc0.xout.vmhi) v(xc0.xout.vmlo) v(vdd) v(vdd)
+ 1 xc0.xout.xmml2n v(xc0.xout.vmhi) v(xc0.xout.vmlo) zero zero
+ 1 xc0.xout.xmml3pa v(xc0.xout.mls) v(mode33) v(vdd) v(vdd)
+ 1 xc0.xout.xmml3pb v(xc0.xout.m18l) v(xc0.xout.vmhi) v(xc0.xout.mls) v(vdd)
+ 1 xc0.xout.xmml3k v(xc0.xout.mls) zero v(vdd) v(vdd)
+ 1 xc0.xout.xmml3na v(xc0.xout.m18l) v(mode33) zero zero
+ 1 xc0.xout.xmml3nb v(xc0.xout.m18l) v(xc0.xout.vmhi) zero zero
+ 1 xc0.xout.xmml4p v(xc0.xout.m33l) v(xc0.xout.m18l) v(vdd) v(vdd)
+ 1 xc0.xout.xmml4n v(xc0.xout.m33l) v(xc0.xout.m18l) zero zero
+ 1 xc0.xout.xmti v(xc0.xout.mts) v(vmid0) zero zero )
set devices2 = (
+ 1 xc0.xout.xmtc v(xc0.xout.mtd) v(vmid0) v(xc0.xout.mts) v(xc0.xout.mts)
+ 1 xc0.xout.xmtd v(xc0.xout.mtd) v(xc0.xout.mtd) v(vddio) v(vddio)
+ 1 xc0.xout.xmtb v(xc0.xout.mtd) v(vddio) v(vmid0) v(vmid0)
+ 1 xc0.xout.xmtm v(xc0.xout.mth) v(xc0.xout.mtd) v(vddio) v(vddio)
+ 1 xc0.xout.xmtl v(xc0.xout.mth) v(vddio) v(vmid0) v(vmid0)
+ 1 xc0.xout.xmth1p v(xc0.xout.mthn) v(xc0.xout.mth) v(vddio) v(vddio)
+ 1 xc0.xout.xmth1n v(xc0.xout.mthn) v(xc0.xout.mth) v(vmid0) v(vmid0)
+ 1 xc0.xout.xmth2p v(xc0.xout.m33hr) v(xc0.xout.mthn) v(vddio) v(vddio)
+ 1 xc0.xout.xmth2n v(xc0.xout.m33hr) v(xc0.xout.mthn) v(vmid0) v(vmid0)
+ 1 xc0.xout.xmsl v(xc0.pad) v(vmid0) v(xc0.xout.psl) v(xc0.xout.psl)
+ 1 xc0.xout.xmkl v(xc0.xout.psl) v(xc0.xout.padlol) v(vmid0) v(vmid0)
+ 1 xc0.xout.xmzl v(xc0.xout.psl) v(xc0.xout.m18l) zero zero
+ 1 xc0.xout.xmslp v(xc0.xout.padlol) v(xc0.xout.psl) v(vdd) v(vdd)
+ 1 xc0.xout.xmsln v(xc0.xout.padlol) v(xc0.xout.psl) zero zero
+ 1 xc0.xout.xmsl2p v(xc0.xout.padhil) v(xc0.xout.padlol) v(vdd) v(vdd)
+ 1 xc0.xout.xmsl2n v(xc0.xout.padhil) v(xc0.xout.padlol) zero zero
+ 1 xc0.xout.xmpe1pa v(xc0.xout.enln) v(xc0.xout.padlol) v(vdd) v(vdd)
+ 1 xc0.xout.xmpe1pb v(xc0.xout.enln) v(xc0.xout.m33l) v(vdd) v(vdd)
+ 1 xc0.xout.xmpe1na v(xc0.xout.enln) v(xc0.xout.padlol) v(xc0.xout.pe1s) zero
+ 1 xc0.xout.xmpe1nb v(xc0.xout.pe1s) v(xc0.xout.m33l) zero zero
+ 1 xc0.xout.xmpe2p v(xc0.xout.enl) v(xc0.xout.enln) v(vdd) v(vdd)
+ 1 xc0.xout.xmpe2n v(xc0.xout.enl) v(xc0.xout.enln) zero zero
+ 1 xc0.xout.xmpbs3 v(xc0.xout.pb) v(xc0.xout.m18l) zero zero
+ 1 xc0.xout.xmpbu v(xc0.xout.pb) v(xc0.xout.enl) v(vmid0) v(vmid0)
+ 1 xc0.xout.xmpbr v(xc0.xout.pbl) v(xc0.xout.pbl) v(vmid0) v(vmid0)
+ 1 xc0.xout.xmpfr v(xc0.xout.pbg) v(xc0.xout.pbg) v(xc0.xout.pbl) v(xc0.xout.pbl)
+ 1 xc0.xout.xmpbi v(xc0.xout.pbg) v(vdd) zero zero
+ 1 xc0.xout.xmpu v(xc0.xout.pb) v(xc0.xout.pbl) v(vmid0) v(vmid0)
+ 1 xc0.xout.xmpf v(xc0.xout.fdp) v(xc0.xout.pbg) v(xc0.xout.pb) v(xc0.xout.pb)
+ 1 xc0.xout.xmpfs v(xc0.xout.fdp) v(xc0.xout.enl) zero zero )
set devices3 = (
+ 1 xc0.xout.xmpbc v(vmid0) v(xc0.xout.pbg) v(vmid0) v(vmid0)
+ 1 xc0.xout.xcp11 v(xc0.pg1) v(xc0.xout.pm1) v(xc0.pg1) v(xc0.pg1)
+ 1 xc0.xout.xcp21 v(xc0.xout.pm1) v(xc0.xout.pb) v(xc0.xout.pm1) v(xc0.xout.pm1)
+ 1 xc0.xout.xrpm1 v(xc0.xout.pm1) v(vmid0) v(vmid0) v(xc0.xout.pm1)
+ 1 xc0.xout.xcp12 v(xc0.pg2) v(xc0.xout.pm2) v(xc0.pg2) v(xc0.pg2)
+ 1 xc0.xout.xcp22 v(xc0.xout.pm2) v(xc0.xout.pb) v(xc0.xout.pm2) v(xc0.xout.pm2)
+ 1 xc0.xout.xrpm2 v(xc0.xout.pm2) v(vmid0) v(vmid0) v(xc0.xout.pm2)
+ 1 xc0.xout.xcp13 v(xc0.pg3) v(xc0.xout.pm3) v(xc0.pg3) v(xc0.pg3)
+ 1 xc0.xout.xcp23 v(xc0.xout.pm3) v(xc0.xout.pb) v(xc0.xout.pm3) v(xc0.xout.pm3)
+ 1 xc0.xout.xrpm3 v(xc0.xout.pm3) v(vmid0) v(vmid0) v(xc0.xout.pm3)
+ 1 xc0.xout.xcp14 v(xc0.pg4) v(xc0.xout.pm4) v(xc0.pg4) v(xc0.pg4)
+ 1 xc0.xout.xcp24 v(xc0.xout.pm4) v(xc0.xout.pb) v(xc0.xout.pm4) v(xc0.xout.pm4)
+ 1 xc0.xout.xrpm4 v(xc0.xout.pm4) v(vmid0) v(vmid0) v(xc0.xout.pm4)
+ 1 xc0.xout.xcp15 v(xc0.pg5) v(xc0.xout.pm5) v(xc0.pg5) v(xc0.pg5)
+ 1 xc0.xout.xcp25 v(xc0.xout.pm5) v(xc0.xout.pb) v(xc0.xout.pm5) v(xc0.xout.pm5)
+ 1 xc0.xout.xrpm5 v(xc0.xout.pm5) v(vmid0) v(vmid0) v(xc0.xout.pm5)
+ 1 xc0.xout.xmclpa v(xc0.xout.clyn) v(xc0.xout.padhil) v(vdd) v(vdd)
+ 1 xc0.xout.xmclpb v(xc0.xout.clyn) v(xc0.xout.m33l) v(vdd) v(vdd)
+ 1 xc0.xout.xmclna v(xc0.xout.clyn) v(xc0.xout.padhil) v(xc0.xout.cls) zero
+ 1 xc0.xout.xmclnb v(xc0.xout.cls) v(xc0.xout.m33l) zero zero
+ 1 xc0.xout.xmmh1pa v(xc0.xout.mhs) v(xc0.xout.m33hr) v(vddio) v(vddio)
+ 1 xc0.xout.xmmh1pb v(xc0.xout.m18h) v(vmid0) v(xc0.xout.mhs) v(vddio)
+ 1 xc0.xout.xmmh1na v(xc0.xout.m18h) v(xc0.xout.m33hr) v(vmid0) v(vmid0)
+ 1 xc0.xout.xmmh1nb v(xc0.xout.m18h) v(vmid0) v(vmid0) v(vmid0)
+ 1 xc0.xout.xmmh2p v(xc0.xout.m33h) v(xc0.xout.m18h) v(vddio) v(vddio)
+ 1 xc0.xout.xmmh2n v(xc0.xout.m33h) v(xc0.xout.m18h) v(vmid0) v(vmid0)
+ 1 xc0.xout.xmsh v(xc0.xout.psh) v(vmid0) v(xc0.pad) v(xc0.xout.psh)
+ 1 xc0.xout.xmkh v(xc0.xout.psh) v(xc0.xout.padloh) v(vmid0) v(vmid0)
+ 1 xc0.xout.xmshp v(xc0.xout.padloh) v(xc0.xout.psh) v(vddio) v(vddio)
+ 1 xc0.xout.xmshn v(xc0.xout.padloh) v(xc0.xout.psh) v(vmid0) v(vmid0) )
set devices4 = (
+ 1 xc0.xout.xmsh2p v(xc0.xout.padhih) v(xc0.xout.padloh) v(vddio) v(vddio)
+ 1 xc0.xout.xmsh2n v(xc0.xout.padhih) v(xc0.xout.padloh) v(vmid0) v(vmid0)
+ 1 xc0.xout.xmne1pa v(xc0.xout.enhn) v(xc0.xout.padhih) v(vddio) v(vddio)
+ 1 xc0.xout.xmne1pb v(xc0.xout.enhn) v(xc0.xout.m33h) v(vddio) v(vddio)
+ 1 xc0.xout.xmne1na v(xc0.xout.enhn) v(xc0.xout.padhih) v(xc0.xout.ne1s) v(vmid0)
+ 1 xc0.xout.xmne1nb v(xc0.xout.ne1s) v(xc0.xout.m33h) v(vmid0) v(vmid0)
+ 1 xc0.xout.xmne2p v(xc0.xout.enh) v(xc0.xout.enhn) v(vddio) v(vddio)
+ 1 xc0.xout.xmne2n v(xc0.xout.enh) v(xc0.xout.enhn) v(vmid0) v(vmid0)
+ 1 xc0.xout.xmnbum v(xc0.xout.nb) v(xc0.xout.m33h) v(vddio) v(vddio)
+ 1 xc0.xout.xmnbd v(xc0.xout.nb) v(xc0.xout.enhn) v(xc0.xout.nbr) v(vmid0)
+ 1 xc0.xout.xmnbdm v(xc0.xout.nbr) v(xc0.xout.m33h) v(vmid0) v(vmid0)
+ 1 xc0.xout.xmnbi v(xc0.xout.nbg) v(vmid0) v(vddio) v(vddio)
+ 1 xc0.xout.xmnfr v(xc0.xout.nbg) v(xc0.xout.nbg) v(xc0.xout.nbh) v(xc0.xout.nbh)
+ 1 xc0.xout.xmnd v(xc0.xout.nb) v(xc0.xout.nbh) v(vmid0) v(vmid0)
+ 1 xc0.xout.xmnf v(xc0.xout.fdn) v(xc0.xout.nbg) v(xc0.xout.nb) v(xc0.xout.nb)
+ 1 xc0.xout.xmnfs v(xc0.xout.fdn) v(xc0.xout.enhn) v(vddio) v(vddio)
+ 1 xc0.xout.xmnbr v(xc0.xout.nbh) v(xc0.xout.nbh) v(vmid0) v(vmid0)
+ 1 xc0.xout.xmnbc v(vmid0) v(xc0.xout.nbg) v(vmid0) v(vmid0)
+ 1 xc0.xout.xrnd v(xc0.ng1) v(xc0.xout.ndatr) zero v(xc0.ng1)
+ 1 xc0.xout.xcn11 v(xc0.xout.ndatr) v(xc0.xout.nm1) v(xc0.xout.ndatr) v(xc0.xout.ndatr)
+ 1 xc0.xout.xcn21 v(xc0.xout.nm1) v(xc0.xout.nb) v(xc0.xout.nm1) v(xc0.xout.nm1)
+ 1 xc0.xout.xrnm1 v(xc0.xout.nm1) v(vmid0) v(vmid0) v(xc0.xout.nm1)
+ 1 xc0.xout.xcn12 v(xc0.ng2) v(xc0.xout.nm2) v(xc0.ng2) v(xc0.ng2)
+ 1 xc0.xout.xcn22 v(xc0.xout.nm2) v(xc0.xout.nb) v(xc0.xout.nm2) v(xc0.xout.nm2)
+ 1 xc0.xout.xrnm2 v(xc0.xout.nm2) v(vmid0) v(vmid0) v(xc0.xout.nm2)
+ 1 xc0.xout.xcn13 v(xc0.ng3) v(xc0.xout.nm3) v(xc0.ng3) v(xc0.ng3)
+ 1 xc0.xout.xcn23 v(xc0.xout.nm3) v(xc0.xout.nb) v(xc0.xout.nm3) v(xc0.xout.nm3)
+ 1 xc0.xout.xrnm3 v(xc0.xout.nm3) v(vmid0) v(vmid0) v(xc0.xout.nm3)
+ 1 xc0.xout.xcn14 v(xc0.ng4) v(xc0.xout.nm4) v(xc0.ng4) v(xc0.ng4)
+ 1 xc0.xout.xcn24 v(xc0.xout.nm4) v(xc0.xout.nb) v(xc0.xout.nm4) v(xc0.xout.nm4) )
set devices5 = (
+ 1 xc0.xout.xrnm4 v(xc0.xout.nm4) v(vmid0) v(vmid0) v(xc0.xout.nm4)
+ 1 xc0.xout.xcn15 v(xc0.ng5) v(xc0.xout.nm5) v(xc0.ng5) v(xc0.ng5)
+ 1 xc0.xout.xcn25 v(xc0.xout.nm5) v(xc0.xout.nb) v(xc0.xout.nm5) v(xc0.xout.nm5)
+ 1 xc0.xout.xrnm5 v(xc0.xout.nm5) v(vmid0) v(vmid0) v(xc0.xout.nm5)
+ 1 xc0.xout.xmchpa v(xc0.xout.chs) v(xc0.xout.padhih) v(vddio) v(vddio)
+ 1 xc0.xout.xmchpb v(xc0.xout.clx) v(xc0.xout.m18h) v(xc0.xout.chs) v(vddio)
+ 1 xc0.xout.xmchna v(xc0.xout.clx) v(xc0.xout.padhih) v(vmid0) v(vmid0)
+ 1 xc0.xout.xmchnb v(xc0.xout.clx) v(xc0.xout.m18h) v(vmid0) v(vmid0)
+ 2 xc15.xout.xmp11 v(xc15.xout.x) v(xc15.pg1) v(vddio) v(vddio)
+ 2 xc15.xout.xmp12 v(xc15.xout.x) v(xc15.pg2) v(vddio) v(vddio)
+ 2 xc15.xout.xmp13 v(xc15.xout.x) v(xc15.pg3) v(vddio) v(vddio)
+ 2 xc15.xout.xmp14 v(xc15.xout.x) v(xc15.pg4) v(vddio) v(vddio)
+ 2 xc15.xout.xmp15 v(xc15.xout.x) v(xc15.pg5) v(vddio) v(vddio)
+ 2 xc15.xout.xmp2 v(xc15.pad) v(xc15.xout.pb) v(xc15.xout.x) v(xc15.xout.x)
+ 2 xc15.xout.xmn11 v(xc15.xout.y) v(xc15.ng1) zero zero
+ 2 xc15.xout.xmn12 v(xc15.xout.y) v(xc15.ng2) zero zero
+ 2 xc15.xout.xmn13 v(xc15.xout.y) v(xc15.ng3) zero zero
+ 2 xc15.xout.xmn14 v(xc15.xout.y) v(xc15.ng4) zero zero
+ 2 xc15.xout.xmn15 v(xc15.xout.y) v(xc15.ng5) zero zero
+ 2 xc15.xout.xmn2 v(xc15.pad) v(xc15.xout.nb) v(xc15.xout.y) v(xc15.xout.y)
+ 2 xc15.xout.xmcx v(xc15.xout.x) v(xc15.xout.clx) v(vmid15) v(vmid15)
+ 2 xc15.xout.xmfx v(vddio) v(xc15.xout.nbh) v(xc15.xout.x) v(xc15.xout.x)
+ 2 xc15.xout.xmcy v(xc15.xout.y) v(xc15.xout.clyn) v(xc15.xout.cys) v(vdd)
+ 2 xc15.xout.xmcys v(xc15.xout.cys) v(xc15.xout.ycg) v(vmid15) v(vmid15)
+ 2 xc15.xout.xmcyg v(xc15.xout.ycg) v(vdd) zero zero
+ 2 xc15.xout.xmcyu v(xc15.xout.ycg) zero v(vmid15) v(vmid15)
+ 2 xc15.xout.xmml1p v(xc15.xout.vmlo) v(vmid15) v(vdd) v(vdd)
+ 2 xc15.xout.xmml1n v(xc15.xout.vmlo) v(vmid15) zero zero
+ 2 xc15.xout.xmml2p v(xc15.xout.vmhi) v(xc15.xout.vmlo) v(vdd) v(vdd)
+ 2 xc15.xout.xmml2n v(xc15.xout.vmhi) v(xc15.xout.vmlo) zero zero )
set devices6 = (
+ 2 xc15.xout.xmml3pa v(xc15.xout.mls) v(mode33) v(vdd) v(vdd)
+ 2 xc15.xout.xmml3pb v(xc15.xout.m18l) v(xc15.xout.vmhi) v(xc15.xout.mls) v(vdd)
+ 2 xc15.xout.xmml3k v(xc15.xout.mls) zero v(vdd) v(vdd)
+ 2 xc15.xout.xmml3na v(xc15.xout.m18l) v(mode33) zero zero
+ 2 xc15.xout.xmml3nb v(xc15.xout.m18l) v(xc15.xout.vmhi) zero zero
+ 2 xc15.xout.xmml4p v(xc15.xout.m33l) v(xc15.xout.m18l) v(vdd) v(vdd)
+ 2 xc15.xout.xmml4n v(xc15.xout.m33l) v(xc15.xout.m18l) zero zero
+ 2 xc15.xout.xmti v(xc15.xout.mts) v(vmid15) zero zero
+ 2 xc15.xout.xmtc v(xc15.xout.mtd) v(vmid15) v(xc15.xout.mts) v(xc15.xout.mts)
+ 2 xc15.xout.xmtd v(xc15.xout.mtd) v(xc15.xout.mtd) v(vddio) v(vddio)
+ 2 xc15.xout.xmtb v(xc15.xout.mtd) v(vddio) v(vmid15) v(vmid15)
+ 2 xc15.xout.xmtm v(xc15.xout.mth) v(xc15.xout.mtd) v(vddio) v(vddio)
+ 2 xc15.xout.xmtl v(xc15.xout.mth) v(vddio) v(vmid15) v(vmid15)
+ 2 xc15.xout.xmth1p v(xc15.xout.mthn) v(xc15.xout.mth) v(vddio) v(vddio)
+ 2 xc15.xout.xmth1n v(xc15.xout.mthn) v(xc15.xout.mth) v(vmid15) v(vmid15)
+ 2 xc15.xout.xmth2p v(xc15.xout.m33hr) v(xc15.xout.mthn) v(vddio) v(vddio)
+ 2 xc15.xout.xmth2n v(xc15.xout.m33hr) v(xc15.xout.mthn) v(vmid15) v(vmid15)
+ 2 xc15.xout.xmsl v(xc15.pad) v(vmid15) v(xc15.xout.psl) v(xc15.xout.psl)
+ 2 xc15.xout.xmkl v(xc15.xout.psl) v(xc15.xout.padlol) v(vmid15) v(vmid15)
+ 2 xc15.xout.xmzl v(xc15.xout.psl) v(xc15.xout.m18l) zero zero
+ 2 xc15.xout.xmslp v(xc15.xout.padlol) v(xc15.xout.psl) v(vdd) v(vdd)
+ 2 xc15.xout.xmsln v(xc15.xout.padlol) v(xc15.xout.psl) zero zero
+ 2 xc15.xout.xmsl2p v(xc15.xout.padhil) v(xc15.xout.padlol) v(vdd) v(vdd)
+ 2 xc15.xout.xmsl2n v(xc15.xout.padhil) v(xc15.xout.padlol) zero zero
+ 2 xc15.xout.xmpe1pa v(xc15.xout.enln) v(xc15.xout.padlol) v(vdd) v(vdd)
+ 2 xc15.xout.xmpe1pb v(xc15.xout.enln) v(xc15.xout.m33l) v(vdd) v(vdd)
+ 2 xc15.xout.xmpe1na v(xc15.xout.enln) v(xc15.xout.padlol) v(xc15.xout.pe1s) zero
+ 2 xc15.xout.xmpe1nb v(xc15.xout.pe1s) v(xc15.xout.m33l) zero zero
+ 2 xc15.xout.xmpe2p v(xc15.xout.enl) v(xc15.xout.enln) v(vdd) v(vdd)
+ 2 xc15.xout.xmpe2n v(xc15.xout.enl) v(xc15.xout.enln) zero zero )
set devices7 = (
+ 2 xc15.xout.xmpbs3 v(xc15.xout.pb) v(xc15.xout.m18l) zero zero
+ 2 xc15.xout.xmpbu v(xc15.xout.pb) v(xc15.xout.enl) v(vmid15) v(vmid15)
+ 2 xc15.xout.xmpbr v(xc15.xout.pbl) v(xc15.xout.pbl) v(vmid15) v(vmid15)
+ 2 xc15.xout.xmpfr v(xc15.xout.pbg) v(xc15.xout.pbg) v(xc15.xout.pbl) v(xc15.xout.pbl)
+ 2 xc15.xout.xmpbi v(xc15.xout.pbg) v(vdd) zero zero
+ 2 xc15.xout.xmpu v(xc15.xout.pb) v(xc15.xout.pbl) v(vmid15) v(vmid15)
+ 2 xc15.xout.xmpf v(xc15.xout.fdp) v(xc15.xout.pbg) v(xc15.xout.pb) v(xc15.xout.pb)
+ 2 xc15.xout.xmpfs v(xc15.xout.fdp) v(xc15.xout.enl) zero zero
+ 2 xc15.xout.xmpbc v(vmid15) v(xc15.xout.pbg) v(vmid15) v(vmid15)
+ 2 xc15.xout.xcp11 v(xc15.pg1) v(xc15.xout.pm1) v(xc15.pg1) v(xc15.pg1)
+ 2 xc15.xout.xcp21 v(xc15.xout.pm1) v(xc15.xout.pb) v(xc15.xout.pm1) v(xc15.xout.pm1)
+ 2 xc15.xout.xrpm1 v(xc15.xout.pm1) v(vmid15) v(vmid15) v(xc15.xout.pm1)
+ 2 xc15.xout.xcp12 v(xc15.pg2) v(xc15.xout.pm2) v(xc15.pg2) v(xc15.pg2)
+ 2 xc15.xout.xcp22 v(xc15.xout.pm2) v(xc15.xout.pb) v(xc15.xout.pm2) v(xc15.xout.pm2)
+ 2 xc15.xout.xrpm2 v(xc15.xout.pm2) v(vmid15) v(vmid15) v(xc15.xout.pm2)
+ 2 xc15.xout.xcp13 v(xc15.pg3) v(xc15.xout.pm3) v(xc15.pg3) v(xc15.pg3)
+ 2 xc15.xout.xcp23 v(xc15.xout.pm3) v(xc15.xout.pb) v(xc15.xout.pm3) v(xc15.xout.pm3)
+ 2 xc15.xout.xrpm3 v(xc15.xout.pm3) v(vmid15) v(vmid15) v(xc15.xout.pm3)
+ 2 xc15.xout.xcp14 v(xc15.pg4) v(xc15.xout.pm4) v(xc15.pg4) v(xc15.pg4)
+ 2 xc15.xout.xcp24 v(xc15.xout.pm4) v(xc15.xout.pb) v(xc15.xout.pm4) v(xc15.xout.pm4)
+ 2 xc15.xout.xrpm4 v(xc15.xout.pm4) v(vmid15) v(vmid15) v(xc15.xout.pm4)
+ 2 xc15.xout.xcp15 v(xc15.pg5) v(xc15.xout.pm5) v(xc15.pg5) v(xc15.pg5)
+ 2 xc15.xout.xcp25 v(xc15.xout.pm5) v(xc15.xout.pb) v(xc15.xout.pm5) v(xc15.xout.pm5)
+ 2 xc15.xout.xrpm5 v(xc15.xout.pm5) v(vmid15) v(vmid15) v(xc15.xout.pm5)
+ 2 xc15.xout.xmclpa v(xc15.xout.clyn) v(xc15.xout.padhil) v(vdd) v(vdd)
+ 2 xc15.xout.xmclpb v(xc15.xout.clyn) v(xc15.xout.m33l) v(vdd) v(vdd)
+ 2 xc15.xout.xmclna v(xc15.xout.clyn) v(xc15.xout.padhil) v(xc15.xout.cls) zero
+ 2 xc15.xout.xmclnb v(xc15.xout.cls) v(xc15.xout.m33l) zero zero
+ 2 xc15.xout.xmmh1pa v(xc15.xout.mhs) v(xc15.xout.m33hr) v(vddio) v(vddio)
+ 2 xc15.xout.xmmh1pb v(xc15.xout.m18h) v(vmid15) v(xc15.xout.mhs) v(vddio) )
set devices8 = (
+ 2 xc15.xout.xmmh1na v(xc15.xout.m18h) v(xc15.xout.m33hr) v(vmid15) v(vmid15)
+ 2 xc15.xout.xmmh1nb v(xc15.xout.m18h) v(vmid15) v(vmid15) v(vmid15)
+ 2 xc15.xout.xmmh2p v(xc15.xout.m33h) v(xc15.xout.m18h) v(vddio) v(vddio)
+ 2 xc15.xout.xmmh2n v(xc15.xout.m33h) v(xc15.xout.m18h) v(vmid15) v(vmid15)
+ 2 xc15.xout.xmsh v(xc15.xout.psh) v(vmid15) v(xc15.pad) v(xc15.xout.psh)
+ 2 xc15.xout.xmkh v(xc15.xout.psh) v(xc15.xout.padloh) v(vmid15) v(vmid15)
+ 2 xc15.xout.xmshp v(xc15.xout.padloh) v(xc15.xout.psh) v(vddio) v(vddio)
+ 2 xc15.xout.xmshn v(xc15.xout.padloh) v(xc15.xout.psh) v(vmid15) v(vmid15)
+ 2 xc15.xout.xmsh2p v(xc15.xout.padhih) v(xc15.xout.padloh) v(vddio) v(vddio)
+ 2 xc15.xout.xmsh2n v(xc15.xout.padhih) v(xc15.xout.padloh) v(vmid15) v(vmid15)
+ 2 xc15.xout.xmne1pa v(xc15.xout.enhn) v(xc15.xout.padhih) v(vddio) v(vddio)
+ 2 xc15.xout.xmne1pb v(xc15.xout.enhn) v(xc15.xout.m33h) v(vddio) v(vddio)
+ 2 xc15.xout.xmne1na v(xc15.xout.enhn) v(xc15.xout.padhih) v(xc15.xout.ne1s) v(vmid15)
+ 2 xc15.xout.xmne1nb v(xc15.xout.ne1s) v(xc15.xout.m33h) v(vmid15) v(vmid15)
+ 2 xc15.xout.xmne2p v(xc15.xout.enh) v(xc15.xout.enhn) v(vddio) v(vddio)
+ 2 xc15.xout.xmne2n v(xc15.xout.enh) v(xc15.xout.enhn) v(vmid15) v(vmid15)
+ 2 xc15.xout.xmnbum v(xc15.xout.nb) v(xc15.xout.m33h) v(vddio) v(vddio)
+ 2 xc15.xout.xmnbd v(xc15.xout.nb) v(xc15.xout.enhn) v(xc15.xout.nbr) v(vmid15)
+ 2 xc15.xout.xmnbdm v(xc15.xout.nbr) v(xc15.xout.m33h) v(vmid15) v(vmid15)
+ 2 xc15.xout.xmnbi v(xc15.xout.nbg) v(vmid15) v(vddio) v(vddio)
+ 2 xc15.xout.xmnfr v(xc15.xout.nbg) v(xc15.xout.nbg) v(xc15.xout.nbh) v(xc15.xout.nbh)
+ 2 xc15.xout.xmnd v(xc15.xout.nb) v(xc15.xout.nbh) v(vmid15) v(vmid15)
+ 2 xc15.xout.xmnf v(xc15.xout.fdn) v(xc15.xout.nbg) v(xc15.xout.nb) v(xc15.xout.nb)
+ 2 xc15.xout.xmnfs v(xc15.xout.fdn) v(xc15.xout.enhn) v(vddio) v(vddio)
+ 2 xc15.xout.xmnbr v(xc15.xout.nbh) v(xc15.xout.nbh) v(vmid15) v(vmid15)
+ 2 xc15.xout.xmnbc v(vmid15) v(xc15.xout.nbg) v(vmid15) v(vmid15)
+ 2 xc15.xout.xrnd v(xc15.ng1) v(xc15.xout.ndatr) zero v(xc15.ng1)
+ 2 xc15.xout.xcn11 v(xc15.xout.ndatr) v(xc15.xout.nm1) v(xc15.xout.ndatr) v(xc15.xout.ndatr)
+ 2 xc15.xout.xcn21 v(xc15.xout.nm1) v(xc15.xout.nb) v(xc15.xout.nm1) v(xc15.xout.nm1)
+ 2 xc15.xout.xrnm1 v(xc15.xout.nm1) v(vmid15) v(vmid15) v(xc15.xout.nm1) )
set devices9 = (
+ 2 xc15.xout.xcn12 v(xc15.ng2) v(xc15.xout.nm2) v(xc15.ng2) v(xc15.ng2)
+ 2 xc15.xout.xcn22 v(xc15.xout.nm2) v(xc15.xout.nb) v(xc15.xout.nm2) v(xc15.xout.nm2)
+ 2 xc15.xout.xrnm2 v(xc15.xout.nm2) v(vmid15) v(vmid15) v(xc15.xout.nm2)
+ 2 xc15.xout.xcn13 v(xc15.ng3) v(xc15.xout.nm3) v(xc15.ng3) v(xc15.ng3)
+ 2 xc15.xout.xcn23 v(xc15.xout.nm3) v(xc15.xout.nb) v(xc15.xout.nm3) v(xc15.xout.nm3)
+ 2 xc15.xout.xrnm3 v(xc15.xout.nm3) v(vmid15) v(vmid15) v(xc15.xout.nm3)
+ 2 xc15.xout.xcn14 v(xc15.ng4) v(xc15.xout.nm4) v(xc15.ng4) v(xc15.ng4)
+ 2 xc15.xout.xcn24 v(xc15.xout.nm4) v(xc15.xout.nb) v(xc15.xout.nm4) v(xc15.xout.nm4)
+ 2 xc15.xout.xrnm4 v(xc15.xout.nm4) v(vmid15) v(vmid15) v(xc15.xout.nm4)
+ 2 xc15.xout.xcn15 v(xc15.ng5) v(xc15.xout.nm5) v(xc15.ng5) v(xc15.ng5)
+ 2 xc15.xout.xcn25 v(xc15.xout.nm5) v(xc15.xout.nb) v(xc15.xout.nm5) v(xc15.xout.nm5)
+ 2 xc15.xout.xrnm5 v(xc15.xout.nm5) v(vmid15) v(vmid15) v(xc15.xout.nm5)
+ 2 xc15.xout.xmchpa v(xc15.xout.chs) v(xc15.xout.padhih) v(vddio) v(vddio)
+ 2 xc15.xout.xmchpb v(xc15.xout.clx) v(xc15.xout.m18h) v(xc15.xout.chs) v(vddio)
+ 2 xc15.xout.xmchna v(xc15.xout.clx) v(xc15.xout.padhih) v(vmid15) v(vmid15)
+ 2 xc15.xout.xmchnb v(xc15.xout.clx) v(xc15.xout.m18h) v(vmid15) v(vmid15) )
* end of device list
run
set filetype=binary
write stage.raw v(xc0.pad) v(xc0.cap) v(xc0.pg1) v(xc0.ng1) v(xc0.xout.x) v(xc0.xout.y) v(xc0.xout.pb) v(xc0.xout.nb) v(xc0.xout.enl) v(xc0.xout.enhn) v(xc15.pad) v(xc15.cap) v(xc15.pg1) v(xc15.ng1) v(xc15.xout.x) v(xc15.xout.y) v(xc15.xout.pb) v(xc15.xout.nb) v(xc15.xout.enl) v(xc15.xout.enhn) v(vmid0) v(vmid15) v(vddio) v(vdd) v(mode33)

* settled swing from the long runs and slew on a long edge; code 0 is too slow at the slow
* corners to cross 20 % in a 200 Mb/s half-period, so only code 15 is timed on an alternating edge
foreach code 0 15
  meas tran vlo_c{$code} find v(xc{$code}.cap) at=79.9n
  meas tran vhi_c{$code} find v(xc{$code}.cap) at=94.9n
  let l20 = vlo_c{$code} + 0.2*(vhi_c{$code} - vlo_c{$code})
  let l80 = vlo_c{$code} + 0.8*(vhi_c{$code} - vlo_c{$code})
  let dv = 0.6*(vhi_c{$code} - vlo_c{$code})*1e-9
  meas tran r20a_c{$code} when v(xc{$code}.cap)=$&l20 rise=1 td=80n
  meas tran r80a_c{$code} when v(xc{$code}.cap)=$&l80 rise=1 td=80n
  meas tran f80a_c{$code} when v(xc{$code}.cap)=$&l80 fall=1 td=95n
  meas tran f20a_c{$code} when v(xc{$code}.cap)=$&l20 fall=1 td=95n
  let rise_a = dv/(r80a_c{$code} - r20a_c{$code})
  let fall_a = dv/(f20a_c{$code} - f80a_c{$code})
  let swing = vhi_c{$code} - vlo_c{$code}
  echo "rise_c{$code}_vns = $&rise_a"
  echo "fall_c{$code}_vns = $&fall_a"
  echo "rise_vns = $&rise_a"
  echo "fall_vns = $&fall_a"
  echo "swing_c{$code}_v = $&swing"
end
meas tran r20b_c15 when v(xc15.cap)=$&l20 rise=1 td=130n
meas tran r80b_c15 when v(xc15.cap)=$&l80 rise=1 td=130n
meas tran f80b_c15 when v(xc15.cap)=$&l80 fall=1 td=135n
meas tran f20b_c15 when v(xc15.cap)=$&l20 fall=1 td=135n
let rise_b = dv/(r80b_c15 - r20b_c15)
let fall_b = dv/(f20b_c15 - f80b_c15)
echo "rise_c15_vns = $&rise_b"
echo "fall_c15_vns = $&fall_b"
echo "rise_vns = $&rise_b"
echo "fall_vns = $&fall_b"

* peak over every terminal pair of every stage device, from the end of the supply ramp
define mx(a, b) 0.5*(a + b + abs(a - b))
define mn(a, b) 0.5*(a + b - abs(a - b))
let zero = 0*time
let window = time ge 40n
let peak1 = 0
let peak2 = 0
set worst1 = none
set worst2 = none
let field = 0
foreach token $devices1 $devices2 $devices3 $devices4 $devices5 $devices6 $devices7 $devices8 $devices9
  let field = field + 1
  if field = 1
    let group = $token
  end
  if field = 2
    set name = $token
  end
  if field = 3
    let a = $token
  end
  if field = 4
    let b = $token
  end
  if field = 5
    let c = $token
  end
  if field = 6
    let d = $token
    let spread = vecmax((mx(mx(a, b), mx(c, d)) - mn(mn(a, b), mn(c, d)))*window)
    if group = 1
      if spread > peak1
        let peak1 = spread
        set worst1 = $name
      end
    end
    if group = 2
      if spread > peak2
        let peak2 = spread
        set worst2 = $name
      end
    end
    let field = 0
  end
end
echo "worst device at code 0: $worst1"
echo "worst device at code 15: $worst2"
echo "vpeak_c0_v = $&peak1"
echo "vpeak_c15_v = $&peak2"
echo "vpeak_v = $&peak1"
echo "vpeak_v = $&peak2"
quit
.endc
