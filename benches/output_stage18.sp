* output_stage bench, 1.8 V mode: 200 Mb/s into 5 ohm + 10 pF, slew, peak device stress
* Mode 1.8 V (vio = vddio18, VMID near 0 V as the detector gives it). Codes run: 0 (base legs only), 8 (leg 5, middle), 15 (all legs).
.param vio = {vddio18}
.param vmn = 0
.param ph = {vio - vmn}
.param code = 8
.param e2 = {code - 2*floor(code/2)}
.param e3 = {floor(code/2) - 2*floor(code/4)}
.param e4 = {floor(code/4) - 2*floor(code/8)}
.param e5 = {floor(code/8)}
.param t0 = 10n

* supplies ramp in 2 ns
VVDD vdd 0 PWL(0 0 2n {vdd})
VVIO vddio 0 PWL(0 0 2n {vio})

* VMID as the detector presents it in 1.8 V mode: ~1 kohm kit resistor to VSS and 100 pF of kit MIM
XRM2 vmid 0 0 sky130_fd_pr__res_high_po_1p41 l=3.9
XCM1 vmid 0 sky130_fd_pr__cap_mim_m3_1 w=224 l=224
VIMID vmid vmidi 0

* stimulus: P side relative to VMID (high = leg on), N side relative to VSS (low = leg on);
* 200 ps edges, 200 ohm source impedance; P turns on 200 ps after N turns off and vice versa
VPD sp vmid PULSE(0 {ph} {t0+0.1n} 200p 200p 4.6n 10n)
VP2 sp2 vmid PULSE(0 {ph*e2} {t0+0.1n} 200p 200p 4.6n 10n)
VP3 sp3 vmid PULSE(0 {ph*e3} {t0+0.1n} 200p 200p 4.6n 10n)
VP4 sp4 vmid PULSE(0 {ph*e4} {t0+0.1n} 200p 200p 4.6n 10n)
VP5 sp5 vmid PULSE(0 {ph*e5} {t0+0.1n} 200p 200p 4.6n 10n)
VND sn 0 PULSE(0 {vdd} {t0-0.1n} 200p 200p 5.0n 10n)
VN2 sn2 0 PULSE({vdd*(1-e2)} {vdd} {t0-0.1n} 200p 200p 5.0n 10n)
VN3 sn3 0 PULSE({vdd*(1-e3)} {vdd} {t0-0.1n} 200p 200p 5.0n 10n)
VN4 sn4 0 PULSE({vdd*(1-e4)} {vdd} {t0-0.1n} 200p 200p 5.0n 10n)
VN5 sn5 0 PULSE({vdd*(1-e5)} {vdd} {t0-0.1n} 200p 200p 5.0n 10n)
RP1 sp ip1 200
RPD sp ipd 200
RP2 sp2 ip2 200
RP3 sp3 ip3 200
RP4 sp4 ip4 200
RP5 sp5 ip5 200
RN1 sn in1 200
RND sn ind 200
RN2 sn2 in2 200
RN3 sn3 in3 200
RN4 sn4 in4 200
RN5 sn5 in5 200

* pre-driver final inverters (stand-ins for predriver_p/_n last stages), sized for 150-300 ps edges on the stage's gate loads
* P side: VMID..VDDIO, NMOS in isolated p-well at VMID. as=ad=0.29*w ps=pd=2*(w+0.29)
XDP1P pg1 ip1 vddio vddio sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 as=3.48 ad=3.48 ps=24.6 pd=24.6
XDP1N pg1 ip1 vmid vmid sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 as=1.74 ad=1.74 ps=12.6 pd=12.6
XDP2P pg2 ip2 vddio vddio sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XDP2N pg2 ip2 vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XDP3P pg3 ip3 vddio vddio sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XDP3N pg3 ip3 vmid vmid sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XDP4P pg4 ip4 vddio vddio sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XDP4N pg4 ip4 vmid vmid sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XDP5P pg5 ip5 vddio vddio sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XDP5N pg5 ip5 vmid vmid sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XDPDP pdat ipd vddio vddio sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XDPDN pdat ipd vmid vmid sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* N side: 0..VDD
XDN1P ng1 in1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XDN1N ng1 in1 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XDN2P ng2 in2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XDN2N ng2 in2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XDN3P ng3 in3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XDN3N ng3 in3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XDN4P ng4 in4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XDN4N ng4 in4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XDN5P ng5 in5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XDN5N ng5 in5 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XDNDP ndat ind vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.6 pd=12.6
XDNDN ndat ind 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58

XDUT pad pg1 pg2 pg3 pg4 pg5 ng1 ng2 ng3 ng4 ng5 pdat ndat vmidi vddio vdd 0 output_stage

* board load
RLOAD pad cap 5
CLOAD cap 0 10p

.tran 5p 40n

.control
* elementwise max/min; peak stress of a device = max over time of (highest - lowest terminal)
define mx(a,b) 0.5*(a+b+abs(a-b))
define mn(a,b) 0.5*(a+b-abs(a-b))
* every device of cells/output_stage.sp: group (1 mp1, 2 mp2, 3 mn1, 4 mn2, 5 clamps, 6 bias), name, d g s b
set dl = (
+ 1 mp11 v(xdut.x) v(pg1) v(vddio) v(vddio)  1 mp12 v(xdut.x) v(pg2) v(vddio) v(vddio)  1 mp13 v(xdut.x) v(pg3) v(vddio) v(vddio)
+ 1 mp14 v(xdut.x) v(pg4) v(vddio) v(vddio)  1 mp15 v(xdut.x) v(pg5) v(vddio) v(vddio)  2 mp2 v(pad) v(xdut.pb) v(xdut.x) v(xdut.x)
+ 3 mn11 v(xdut.y) v(ng1) zero zero  3 mn12 v(xdut.y) v(ng2) zero zero  3 mn13 v(xdut.y) v(ng3) zero zero
+ 3 mn14 v(xdut.y) v(ng4) zero zero  3 mn15 v(xdut.y) v(ng5) zero zero  4 mn2 v(pad) v(xdut.nb) v(xdut.y) v(xdut.y)
+ 5 mcx v(xdut.x) v(xdut.clx) v(vmidi) v(vmidi)  5 mcy v(xdut.y) v(xdut.clyn) v(vmidi) v(vdd)  6 mml1p v(xdut.m18l) v(vmidi) v(vdd) v(vdd)
+ 6 mml1n v(xdut.m18l) v(vmidi) zero zero  6 mml2p v(xdut.m33l) v(xdut.m18l) v(vdd) v(vdd)  6 mml2n v(xdut.m33l) v(xdut.m18l) zero zero
+ 6 msl v(pad) v(vmidi) v(xdut.psl) v(xdut.psl)  6 mkl v(xdut.psl) v(xdut.padlol) v(vmidi) v(vmidi)  6 mzl v(xdut.psl) v(xdut.m18l) zero zero
+ 6 mslp v(xdut.padlol) v(xdut.psl) v(vdd) v(vdd)  6 msln v(xdut.padlol) v(xdut.psl) zero zero  6 msl2p v(xdut.padhil) v(xdut.padlol) v(vdd) v(vdd)
+ 6 msl2n v(xdut.padhil) v(xdut.padlol) zero zero  6 mpdp v(xdut.ndatn) v(ndat) v(vdd) v(vdd)  6 mpdn v(xdut.ndatn) v(ndat) zero zero
+ 6 mpe1pa v(xdut.enln) v(xdut.padlol) v(vdd) v(vdd)  6 mpe1pb v(xdut.enln) v(xdut.m33l) v(vdd) v(vdd)  6 mpe1na v(xdut.enln) v(xdut.padlol) v(xdut.pe1s) zero
+ 6 mpe1nb v(xdut.pe1s) v(xdut.m33l) zero zero  6 mpe2p v(xdut.enl) v(xdut.enln) v(vdd) v(vdd)  6 mpe2n v(xdut.enl) v(xdut.enln) zero zero
+ 6 mpbs1 v(xdut.pbm) v(ndat) v(xdut.pb) v(vmidi)  6 mpbs2 v(xdut.pbl) v(xdut.enln) v(xdut.pbm) v(vmidi)  6 mpbs3 v(xdut.pb) v(xdut.m18l) zero zero
+ 6 mpbua v(xdut.pb) v(xdut.ndatn) v(vmidi) v(vmidi)  6 mpbub v(xdut.pb) v(xdut.enl) v(vmidi) v(vmidi)  6 mpbr v(xdut.pbl) v(xdut.pbl) v(vmidi) v(vmidi)
+ 6 mpbi v(xdut.pbl) v(vdd) zero zero  6 mpbc v(vmidi) v(xdut.pbl) v(vmidi) v(vmidi)  6 mclpa v(xdut.clyn) v(xdut.padhil) v(vdd) v(vdd)
+ 6 mclpb v(xdut.clyn) v(xdut.m33l) v(vdd) v(vdd)  6 mclna v(xdut.clyn) v(xdut.padhil) v(xdut.cls) zero  6 mclnb v(xdut.cls) v(xdut.m33l) zero zero
+ 6 mmk v(vddio) v(xdut.h) v(vddio) v(vddio)  6 mma v(xdut.h) v(vmidi) v(vddio) v(vddio)  6 mmc v(xdut.h) v(vddio) v(xdut.k) v(xdut.k)
+ 6 mmb v(xdut.k) v(vdd) v(vmidi) v(vmidi)  6 mmh1p v(xdut.m18h) v(xdut.h) v(vddio) v(vddio)  6 mmh1n v(xdut.m18h) v(xdut.h) v(vmidi) v(vmidi)
+ 6 mmh2p v(xdut.m33h) v(xdut.m18h) v(vddio) v(vddio)  6 mmh2n v(xdut.m33h) v(xdut.m18h) v(vmidi) v(vmidi)  6 msh v(xdut.psh) v(vmidi) v(pad) v(xdut.psh)
+ 6 mkh v(xdut.psh) v(xdut.padloh) v(vmidi) v(vmidi)  6 mshp v(xdut.padloh) v(xdut.psh) v(vddio) v(vddio)  6 mshn v(xdut.padloh) v(xdut.psh) v(vmidi) v(vmidi)
+ 6 msh2p v(xdut.padhih) v(xdut.padloh) v(vddio) v(vddio)  6 msh2n v(xdut.padhih) v(xdut.padloh) v(vmidi) v(vmidi)  6 mndp v(xdut.pdatn) v(pdat) v(vddio) v(vddio)
+ 6 mndn v(xdut.pdatn) v(pdat) v(vmidi) v(vmidi)  6 mne1pa v(xdut.enhn) v(xdut.padhih) v(vddio) v(vddio)  6 mne1pb v(xdut.enhn) v(xdut.m33h) v(vddio) v(vddio)
+ 6 mne1na v(xdut.enhn) v(xdut.padhih) v(xdut.ne1s) v(vmidi)  6 mne1nb v(xdut.ne1s) v(xdut.m33h) v(vmidi) v(vmidi)  6 mne2p v(xdut.enh) v(xdut.enhn) v(vddio) v(vddio)
+ 6 mne2n v(xdut.enh) v(xdut.enhn) v(vmidi) v(vmidi)  6 mnbs1 v(xdut.nbm) v(pdat) v(xdut.nb) v(vmidi)  6 mnbs2 v(xdut.nbh) v(xdut.enh) v(xdut.nbm) v(vmidi)
+ 6 mnbum v(xdut.nb) v(xdut.m33h) v(vddio) v(vddio)  6 mnbda v(xdut.nb) v(xdut.pdatn) v(xdut.nbr) v(vmidi)  6 mnbdb v(xdut.nb) v(xdut.enhn) v(xdut.nbr) v(vmidi)
+ 6 mnbdm v(xdut.nbr) v(xdut.m33h) v(vmidi) v(vmidi)  6 mnbi v(xdut.nbh) v(vmidi) v(vddio) v(vddio)  6 mnbr v(xdut.nbh) v(xdut.nbh) v(vmidi) v(vmidi)
+ 6 mnbc v(vmidi) v(xdut.nbh) v(vmidi) v(vmidi)  6 mchpa v(xdut.chs) v(xdut.padhih) v(vddio) v(vddio)  6 mchpb v(xdut.clx) v(xdut.m18h) v(xdut.chs) v(vddio)
+ 6 mchna v(xdut.clx) v(xdut.padhih) v(vmidi) v(vmidi)  6 mchnb v(xdut.clx) v(xdut.m18h) v(vmidi) v(vmidi) )
set pk1 = 0
set pk2 = 0
set pk3 = 0
set pk4 = 0
set pk5 = 0
set pk6 = 0
set pkw = 0
set worst = none
foreach cd 8 0 15
  alterparam code = $cd
  reset
  run
  meas tran vlo find v(cap) at=29.9n
  meas tran vhi find v(cap) at=34.9n
  let l20 = vlo + 0.2*(vhi - vlo)
  let l80 = vlo + 0.8*(vhi - vlo)
  meas tran tr20 when v(cap)=$&l20 rise=1 td=30n
  meas tran tr80 when v(cap)=$&l80 rise=1 td=30n
  meas tran tf80 when v(cap)=$&l80 fall=1 td=35n
  meas tran tf20 when v(cap)=$&l20 fall=1 td=35n
  let rs = 0.6*(vhi - vlo)/(tr80 - tr20)*1e-9
  let fs = 0.6*(vhi - vlo)/(tf20 - tf80)*1e-9
  meas tran imid avg i(vimid) from=25n to=35n
  let imid_ua = imid*1e6
  echo "rise_c{$cd}_vns = $&rs"
  echo "fall_c{$cd}_vns = $&fs"
  echo "imid_c{$cd}_ua = $&imid_ua"
  set rs{$cd} = $&rs
  set fs{$cd} = $&fs
  set vhi{$cd} = $&vhi
  set vlo{$cd} = $&vlo
  let zero = 0*v(pad)
  let k = 0
  foreach n $dl
    let k = k + 1
    if k = 1
      let g = $n
    end
    if k = 2
      set dn = $n
    end
    if k = 3
      let a = $n
    end
    if k = 4
      let b = $n
    end
    if k = 5
      let c = $n
    end
    if k = 6
      let d = $n
      let t = vecmax(mx(mx(a, b), mx(c, d)) - mn(mn(a, b), mn(c, d)))
      if g = 1
        let p = mx($pk1, t)
        set pk1 = $&p
      end
      if g = 2
        let p = mx($pk2, t)
        set pk2 = $&p
      end
      if g = 3
        let p = mx($pk3, t)
        set pk3 = $&p
      end
      if g = 4
        let p = mx($pk4, t)
        set pk4 = $&p
      end
      if g = 5
        let p = mx($pk5, t)
        set pk5 = $&p
      end
      if g = 6
        let p = mx($pk6, t)
        set pk6 = $&p
      end
      let pkw = $pkw
      if t > pkw
        set pkw = $&t
        set worst = "$dn at code $cd"
      end
      let k = 0
    end
  end
end
echo "rise_vns = $rs8"
echo "fall_vns = $fs8"
echo "rise_base_vns = $rs0"
echo "fall_base_vns = $fs0"
echo "rise_all_vns = $rs15"
echo "fall_all_vns = $fs15"
echo "swing_v = $vhi8"
echo "vpeak_v = $pkw"
echo "vpeak_mp1_v = $pk1"
echo "vpeak_mp2_v = $pk2"
echo "vpeak_mn1_v = $pk3"
echo "vpeak_mn2_v = $pk4"
echo "vpeak_clamp_v = $pk5"
echo "vpeak_bias_v = $pk6"
echo "worst device: $worst"
.endc
.end
