* met1 victim with quiet driven neighbours against OpenSTA at Miller factor 1
*
* met1 at minimum width, sky130_fd_sc_hd__nom.tlef: RPERSQ 0.125, WIDTH 0.14,
* so 0.125/0.14 = 0.892857 ohm/um.
* cg and cc from rules.openrcx.sky130A.nom.calibre, "Metal 2 OVER 0" row at
* 0.14 um spacing (0.000105491 9.52417e-06 pF/um). OpenRCX counts li1 as
* metal 1, so its metal 2 is met1.
*
* Run: ngspice -b quiet_neighbours.sp

.param rpu={0.125/0.14}
.param cg=0.0095f
.param cc=0.105f
.param len=1000
.param rd=300
.param kfit0=1
.param kfit1=1
.param trise={1e-3*rpu*len*len*(cg+2*cc)}

.options klu noinit

* three-line pi segment, victim in the middle
.subckt seg3 vi vo ai ao bi bo rs=1 cgs=1f ccs=1f
rv vi vo {rs}
ra ai ao {rs}
rb bi bo {rs}
cvi vi 0 {cgs/2}
cvo vo 0 {cgs/2}
cai ai 0 {cgs/2}
cao ao 0 {cgs/2}
cbi bi 0 {cgs/2}
cbo bo 0 {cgs/2}
cavi vi ai {ccs/2}
cavo vo ao {ccs/2}
cbvi vi bi {ccs/2}
cbvo vo bo {ccs/2}
.ends

* lone pi segment
.subckt seg1 vi vo rs=1 cgs=1f
rv vi vo {rs}
cvi vi 0 {cgs/2}
cvo vo 0 {cgs/2}
.ends

* ten segments, neighbours free
.subckt line3x10 vi vo ai ao bi bo rs=1 cgs=1f ccs=1f
x1 vi v1 ai a1 bi b1 seg3 rs={rs} cgs={cgs} ccs={ccs}
x2 v1 v2 a1 a2 b1 b2 seg3 rs={rs} cgs={cgs} ccs={ccs}
x3 v2 v3 a2 a3 b2 b3 seg3 rs={rs} cgs={cgs} ccs={ccs}
x4 v3 v4 a3 a4 b3 b4 seg3 rs={rs} cgs={cgs} ccs={ccs}
x5 v4 v5 a4 a5 b4 b5 seg3 rs={rs} cgs={cgs} ccs={ccs}
x6 v5 v6 a5 a6 b5 b6 seg3 rs={rs} cgs={cgs} ccs={ccs}
x7 v6 v7 a6 a7 b6 b7 seg3 rs={rs} cgs={cgs} ccs={ccs}
x8 v7 v8 a7 a8 b7 b8 seg3 rs={rs} cgs={cgs} ccs={ccs}
x9 v8 v9 a8 a9 b8 b9 seg3 rs={rs} cgs={cgs} ccs={ccs}
x10 v9 vo a9 ao b9 bo seg3 rs={rs} cgs={cgs} ccs={ccs}
.ends

* ten segments, neighbours tied to ground at every node
.subckt line3gx10 vi vo rs=1 cgs=1f ccs=1f
x1 vi v1 0 0 0 0 seg3 rs={rs} cgs={cgs} ccs={ccs}
x2 v1 v2 0 0 0 0 seg3 rs={rs} cgs={cgs} ccs={ccs}
x3 v2 v3 0 0 0 0 seg3 rs={rs} cgs={cgs} ccs={ccs}
x4 v3 v4 0 0 0 0 seg3 rs={rs} cgs={cgs} ccs={ccs}
x5 v4 v5 0 0 0 0 seg3 rs={rs} cgs={cgs} ccs={ccs}
x6 v5 v6 0 0 0 0 seg3 rs={rs} cgs={cgs} ccs={ccs}
x7 v6 v7 0 0 0 0 seg3 rs={rs} cgs={cgs} ccs={ccs}
x8 v7 v8 0 0 0 0 seg3 rs={rs} cgs={cgs} ccs={ccs}
x9 v8 v9 0 0 0 0 seg3 rs={rs} cgs={cgs} ccs={ccs}
x10 v9 vo 0 0 0 0 seg3 rs={rs} cgs={cgs} ccs={ccs}
.ends

.subckt line1x10 vi vo rs=1 cgs=1f
x1 vi v1 seg1 rs={rs} cgs={cgs}
x2 v1 v2 seg1 rs={rs} cgs={cgs}
x3 v2 v3 seg1 rs={rs} cgs={cgs}
x4 v3 v4 seg1 rs={rs} cgs={cgs}
x5 v4 v5 seg1 rs={rs} cgs={cgs}
x6 v5 v6 seg1 rs={rs} cgs={cgs}
x7 v6 v7 seg1 rs={rs} cgs={cgs}
x8 v7 v8 seg1 rs={rs} cgs={cgs}
x9 v8 v9 seg1 rs={rs} cgs={cgs}
x10 v9 vo seg1 rs={rs} cgs={cgs}
.ends

* 100 segments over len um
.subckt wire3n100 vi vo ai ao bi bo
x1 vi v1 ai a1 bi b1 line3x10 rs={rpu*len/100} cgs={cg*len/100} ccs={cc*len/100}
x2 v1 v2 a1 a2 b1 b2 line3x10 rs={rpu*len/100} cgs={cg*len/100} ccs={cc*len/100}
x3 v2 v3 a2 a3 b2 b3 line3x10 rs={rpu*len/100} cgs={cg*len/100} ccs={cc*len/100}
x4 v3 v4 a3 a4 b3 b4 line3x10 rs={rpu*len/100} cgs={cg*len/100} ccs={cc*len/100}
x5 v4 v5 a4 a5 b4 b5 line3x10 rs={rpu*len/100} cgs={cg*len/100} ccs={cc*len/100}
x6 v5 v6 a5 a6 b5 b6 line3x10 rs={rpu*len/100} cgs={cg*len/100} ccs={cc*len/100}
x7 v6 v7 a6 a7 b6 b7 line3x10 rs={rpu*len/100} cgs={cg*len/100} ccs={cc*len/100}
x8 v7 v8 a7 a8 b7 b8 line3x10 rs={rpu*len/100} cgs={cg*len/100} ccs={cc*len/100}
x9 v8 v9 a8 a9 b8 b9 line3x10 rs={rpu*len/100} cgs={cg*len/100} ccs={cc*len/100}
x10 v9 vo a9 ao b9 bo line3x10 rs={rpu*len/100} cgs={cg*len/100} ccs={cc*len/100}
.ends

.subckt wire3gn100 vi vo
x1 vi v1 line3gx10 rs={rpu*len/100} cgs={cg*len/100} ccs={cc*len/100}
x2 v1 v2 line3gx10 rs={rpu*len/100} cgs={cg*len/100} ccs={cc*len/100}
x3 v2 v3 line3gx10 rs={rpu*len/100} cgs={cg*len/100} ccs={cc*len/100}
x4 v3 v4 line3gx10 rs={rpu*len/100} cgs={cg*len/100} ccs={cc*len/100}
x5 v4 v5 line3gx10 rs={rpu*len/100} cgs={cg*len/100} ccs={cc*len/100}
x6 v5 v6 line3gx10 rs={rpu*len/100} cgs={cg*len/100} ccs={cc*len/100}
x7 v6 v7 line3gx10 rs={rpu*len/100} cgs={cg*len/100} ccs={cc*len/100}
x8 v7 v8 line3gx10 rs={rpu*len/100} cgs={cg*len/100} ccs={cc*len/100}
x9 v8 v9 line3gx10 rs={rpu*len/100} cgs={cg*len/100} ccs={cc*len/100}
x10 v9 vo line3gx10 rs={rpu*len/100} cgs={cg*len/100} ccs={cc*len/100}
.ends

.subckt wire1n100 vi vo cpu=1f
x1 vi v1 line1x10 rs={rpu*len/100} cgs={cpu*len/100}
x2 v1 v2 line1x10 rs={rpu*len/100} cgs={cpu*len/100}
x3 v2 v3 line1x10 rs={rpu*len/100} cgs={cpu*len/100}
x4 v3 v4 line1x10 rs={rpu*len/100} cgs={cpu*len/100}
x5 v4 v5 line1x10 rs={rpu*len/100} cgs={cpu*len/100}
x6 v5 v6 line1x10 rs={rpu*len/100} cgs={cpu*len/100}
x7 v6 v7 line1x10 rs={rpu*len/100} cgs={cpu*len/100}
x8 v7 v8 line1x10 rs={rpu*len/100} cgs={cpu*len/100}
x9 v8 v9 line1x10 rs={rpu*len/100} cgs={cpu*len/100}
x10 v9 vo line1x10 rs={rpu*len/100} cgs={cpu*len/100}
.ends

* 200 segments, for the segment-count check
.subckt wire3n200 vi vo ai ao bi bo
x1 vi v1 ai a1 bi b1 wire3half
x2 v1 vo a1 ao b1 bo wire3half
.ends

.subckt wire3half vi vo ai ao bi bo
x1 vi v1 ai a1 bi b1 line3x10 rs={rpu*len/200} cgs={cg*len/200} ccs={cc*len/200}
x2 v1 v2 a1 a2 b1 b2 line3x10 rs={rpu*len/200} cgs={cg*len/200} ccs={cc*len/200}
x3 v2 v3 a2 a3 b2 b3 line3x10 rs={rpu*len/200} cgs={cg*len/200} ccs={cc*len/200}
x4 v3 v4 a3 a4 b3 b4 line3x10 rs={rpu*len/200} cgs={cg*len/200} ccs={cc*len/200}
x5 v4 v5 a4 a5 b4 b5 line3x10 rs={rpu*len/200} cgs={cg*len/200} ccs={cc*len/200}
x6 v5 v6 a5 a6 b5 b6 line3x10 rs={rpu*len/200} cgs={cg*len/200} ccs={cc*len/200}
x7 v6 v7 a6 a7 b6 b7 line3x10 rs={rpu*len/200} cgs={cg*len/200} ccs={cc*len/200}
x8 v7 v8 a7 a8 b7 b8 line3x10 rs={rpu*len/200} cgs={cg*len/200} ccs={cc*len/200}
x9 v8 v9 a8 a9 b8 b9 line3x10 rs={rpu*len/200} cgs={cg*len/200} ccs={cc*len/200}
x10 v9 vo a9 ao b9 bo line3x10 rs={rpu*len/200} cgs={cg*len/200} ccs={cc*len/200}
.ends

.subckt wire1n200 vi vo cpu=1f
x1 vi v1 wire1half cpu={cpu}
x2 v1 vo wire1half cpu={cpu}
.ends

.subckt wire1half vi vo cpu=1f
x1 vi v1 line1x10 rs={rpu*len/200} cgs={cpu*len/200}
x2 v1 v2 line1x10 rs={rpu*len/200} cgs={cpu*len/200}
x3 v2 v3 line1x10 rs={rpu*len/200} cgs={cpu*len/200}
x4 v3 v4 line1x10 rs={rpu*len/200} cgs={cpu*len/200}
x5 v4 v5 line1x10 rs={rpu*len/200} cgs={cpu*len/200}
x6 v5 v6 line1x10 rs={rpu*len/200} cgs={cpu*len/200}
x7 v6 v7 line1x10 rs={rpu*len/200} cgs={cpu*len/200}
x8 v7 v8 line1x10 rs={rpu*len/200} cgs={cpu*len/200}
x9 v8 v9 line1x10 rs={rpu*len/200} cgs={cpu*len/200}
x10 v9 vo line1x10 rs={rpu*len/200} cgs={cpu*len/200}
.ends

* input step
vin in 0 pwl(0 0 {trise} 0 {2*trise} 1)

* Rd = 0: victim on the source, neighbour near ends on ground
xa0 in fa0 0 na0 0 nb0 wire3n100
xb0 in fb0 wire1n100 cpu={cg+2*cc}
xd0 in fd0 wire3gn100
xah0 in fah0 0 nah0 0 nbh0 wire3n200
xbh0 in fbh0 wire1n200 cpu={cg+2*cc}
xk0 in fk0 wire1n100 cpu={cg+2*kfit0*cc}

* Rd = 300 ohm on the victim and on each quiet neighbour
rva1 in va1 {rd}
rna1 na1i 0 {rd}
rnb1 nb1i 0 {rd}
xa1 va1 fa1 na1i na1 nb1i nb1 wire3n100
rvb1 in vb1 {rd}
xb1 vb1 fb1 wire1n100 cpu={cg+2*cc}
rvd1 in vd1 {rd}
xd1 vd1 fd1 wire3gn100
rvah1 in vah1 {rd}
rnah1 nah1i 0 {rd}
rnbh1 nbh1i 0 {rd}
xah1 vah1 fah1 nah1i nah1 nbh1i nbh1 wire3n200
rvbh1 in vbh1 {rd}
xbh1 vbh1 fbh1 wire1n200 cpu={cg+2*cc}
rvk1 in vk1 {rd}
xk1 vk1 fk1 wire1n100 cpu={cg+2*kfit1*cc}

.control
set numdgt=7
set noaskquit
save in fa0 fb0 fd0 fah0 fbh0 fk0 fa1 fb1 fd1 fah1 fbh1 fk1

* Vectors made here in the const plot survive every later run.
let rpu = 0.125/0.14
let cg = 0.0095e-15
let cc = 0.105e-15
let rd = 300
let keep_da0 = 0
let keep_da1 = 0
let k0 = 1
let k1 = 1
print rpu cg cc rd

foreach len 1000 2000 4000
  alterparam len = $len
  alterparam kfit0 = 1
  alterparam kfit1 = 1
  reset

  * 500 steps over twice the lone line's Rd-plus-wire time constant
  let tstop = 2*(rpu*$len + rd)*(cg + 2*cc)*$len
  let tstep = tstop/500
  tran $&tstep $&tstop

  * 50 % delay from the input
  meas tran da0_$len trig v(in) val=0.5 rise=1 targ v(fa0) val=0.5 rise=1
  meas tran db0_$len trig v(in) val=0.5 rise=1 targ v(fb0) val=0.5 rise=1
  meas tran dd0_$len trig v(in) val=0.5 rise=1 targ v(fd0) val=0.5 rise=1
  meas tran dah0_$len trig v(in) val=0.5 rise=1 targ v(fah0) val=0.5 rise=1
  meas tran dbh0_$len trig v(in) val=0.5 rise=1 targ v(fbh0) val=0.5 rise=1
  meas tran da1_$len trig v(in) val=0.5 rise=1 targ v(fa1) val=0.5 rise=1
  meas tran db1_$len trig v(in) val=0.5 rise=1 targ v(fb1) val=0.5 rise=1
  meas tran dd1_$len trig v(in) val=0.5 rise=1 targ v(fd1) val=0.5 rise=1
  meas tran dah1_$len trig v(in) val=0.5 rise=1 targ v(fah1) val=0.5 rise=1
  meas tran dbh1_$len trig v(in) val=0.5 rise=1 targ v(fbh1) val=0.5 rise=1

  * 20-80 % far-end slew
  meas tran sa0_$len trig v(fa0) val=0.2 rise=1 targ v(fa0) val=0.8 rise=1
  meas tran sb0_$len trig v(fb0) val=0.2 rise=1 targ v(fb0) val=0.8 rise=1
  meas tran sa1_$len trig v(fa1) val=0.2 rise=1 targ v(fa1) val=0.8 rise=1
  meas tran sb1_$len trig v(fb1) val=0.2 rise=1 targ v(fb1) val=0.8 rise=1

  * delay in units of r*c*len^2, (a) on cg+3cc and (b) on cg+2cc
  let unit_a0_$len = da0_$len/(rpu*(cg + 3*cc)*$len*$len)
  let unit_b0_$len = db0_$len/(rpu*(cg + 2*cc)*$len*$len)

  let ratio0_$len = db0_$len/da0_$len
  let ratio1_$len = db1_$len/da1_$len
  let slewratio0_$len = sb0_$len/sa0_$len
  let slewratio1_$len = sb1_$len/sa1_$len
  let dgnd0_$len = dd0_$len/db0_$len - 1
  let dgnd1_$len = dd1_$len/db1_$len - 1
  let seg_a0_$len = dah0_$len/da0_$len - 1
  let seg_b0_$len = dbh0_$len/db0_$len - 1
  let seg_a1_$len = dah1_$len/da1_$len - 1
  let seg_b1_$len = dbh1_$len/db1_$len - 1

  * An unloaded lone line, Rd included, scales in time with its
  * capacitance, so k follows from the delay ratio. The rerun checks it.
  let k0_$len = ((cg + 2*cc)*da0_$len/db0_$len - cg)/(2*cc)
  let k1_$len = ((cg + 2*cc)*da1_$len/db1_$len - cg)/(2*cc)
  let k0 = k0_$len
  let k1 = k1_$len
  let keep_da0 = da0_$len
  let keep_da1 = da1_$len

  print unit_a0_$len unit_b0_$len
  print ratio0_$len ratio1_$len slewratio0_$len slewratio1_$len
  print dgnd0_$len dgnd1_$len
  print seg_a0_$len seg_b0_$len seg_a1_$len seg_b1_$len
  print k0_$len k1_$len

  alterparam kfit0 = $&k0
  alterparam kfit1 = $&k1
  reset
  tran $&tstep $&tstop
  meas tran dk0_$len trig v(in) val=0.5 rise=1 targ v(fk0) val=0.5 rise=1
  meas tran dk1_$len trig v(in) val=0.5 rise=1 targ v(fk1) val=0.5 rise=1
  let fit0_$len = dk0_$len/keep_da0 - 1
  let fit1_$len = dk1_$len/keep_da1 - 1
  print fit0_$len fit1_$len
end
quit
.endc

.end
