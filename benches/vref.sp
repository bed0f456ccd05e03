vref
* Each loop is broken at the amplifier's inverting input, across its input resistor.
* A current pair across that resistor is a series voltage injection, and a second copy
* with a shunt current at the gate gives the gate loading, so the loop gain is exact
* for a unilateral gate. The load is the replica's own ladder of rppd units, centred on
* a diode-sized resistor, and the SC resistor as Csc between vtp and vtn with its average
* conductance 2.25 f Csc beside it.

.param vcmv=0.42 csc=0.688p fsc=25meg
* output resistance that leaves a thousandth of the SC resistor
.csparam rout_max={0.001/(fsc*csc)}

* SUPPLY, COMMON MODE AND LOAD
vdd vdd 0 {vdd}
vcm cms 0 {vcmv}
vnear near 0 {vcmv}

* COPIES: 1 and 2 probe vtp, 3 and 4 probe vtn, 5 and 6 give the output resistance
.subckt fixture vcm vtp vtn vdd near
rcm vcm vin 5k
xv vin vtp vtn vdd 0 vref
xrt1 vtp t1 0 rppd w=0.5u l=8u b=0
xrt2 t1 t2 0 rppd w=0.5u l=8u b=0
xrt3 t2 t3 0 rppd w=0.5u l=8u b=0
xrt4 t3 t4 0 rppd w=0.5u l=8u b=0
xrt5 t4 tapp 0 rppd w=0.5u l=8u b=0
xrm1 tapp ctr 0 rppd w=0.5u l=8u b=0
xrm2 ctr tapn 0 rppd w=0.5u l=8u b=0
xrb1 tapn b1 0 rppd w=0.5u l=8u b=0
xrb2 b1 b2 0 rppd w=0.5u l=8u b=0
xrb3 b2 b3 0 rppd w=0.5u l=8u b=0
xrb4 b3 b4 0 rppd w=0.5u l=8u b=0
xrb5 b4 vtn 0 rppd w=0.5u l=8u b=0
rdiode ctr near 4k
xcsc vtp vtn cap_cmim w=20.93u l=20.93u
rsc vtp vtn {1/(2.25*fsc*csc)}
.ends
x1 cms p1 n1 vdd near fixture
x2 cms p2 n2 vdd near fixture
x3 cms p3 n3 vdd near fixture
x4 cms p4 n4 vdd near fixture
x5 cms p5 n5 vdd near fixture
x6 cms p6 n6 vdd near fixture

* INJECTION
ia1 x1.xv.f 0 dc 0 ac 1
ia2 0 x1.xv.ga dc 0 ac 1
ia3 0 x2.xv.ga dc 0 ac 1
ib1 x3.xv.m 0 dc 0 ac 1
ib2 0 x3.xv.gb dc 0 ac 1
ib3 0 x4.xv.gb dc 0 ac 1
izp 0 p5 dc 0 ac 1
izn 0 n6 dc 0 ac 1

.save v(x1.xv.f) v(x1.xv.ga) v(x2.xv.f) v(x2.xv.ga) v(x3.xv.m) v(x3.xv.gb) v(x4.xv.m) v(x4.xv.gb) v(p5) v(n6)

.control
set pmw = 360
set ugfw = 0
set routw = 0
foreach v 0.34 0.42 0.5
  alterparam vcmv = $v
  reset
  ac dec 20 1k 1g

  * loop gain from the pair (p) and shunt (s) copies
  let vgp = v(x1.xv.ga)
  let vtp = v(x1.xv.f)
  let vgs = v(x2.xv.ga)
  let vts = v(x2.xv.f)
  let det = vgs*vtp - vgp*vts
  let yl = ((vgs - vts) - (vgp - vtp))/det
  let g = (vgp - vgs)/det
  let rp = -1 - g*(vtp - vgp)
  let rs = -g*(vts - vgs)
  let y11 = (rp*vgs - rs*vgp)/det
  let y12 = (vtp*rs - vts*rp)/det
  let ta = (y12/y11)/(1 + yl/g + yl/y11)
  let tadb = db(ta)
  let taph = 180/pi*cph(ta)
  meas ac ugfa when tadb=0
  meas ac pha find taph when tadb=0
  let pma = 180 + pha

  let vgp = v(x3.xv.gb)
  let vtp = v(x3.xv.m)
  let vgs = v(x4.xv.gb)
  let vts = v(x4.xv.m)
  let det = vgs*vtp - vgp*vts
  let yl = ((vgs - vts) - (vgp - vtp))/det
  let g = (vgp - vgs)/det
  let rp = -1 - g*(vtp - vgp)
  let rs = -g*(vts - vgs)
  let y11 = (rp*vgs - rs*vgp)/det
  let y12 = (vtp*rs - vts*rp)/det
  let tb = (y12/y11)/(1 + yl/g + yl/y11)
  let tbdb = db(tb)
  let tbph = 180/pi*cph(tb)
  meas ac ugfb when tbdb=0
  meas ac phb find tbph when tbdb=0
  let pmb = 180 + phb

  meas ac routp find vm(p5) at=1k
  meas ac routn find vm(n6) at=1k
  echo "vcm $v: vtp loop pm $&pma deg at $&ugfa Hz, vtn loop pm $&pmb deg at $&ugfb Hz, rout $&routp $&routn ohm"

  if pma < $pmw
    set pmw = "$&pma"
    set ugfw = "$&ugfa"
  end
  if pmb < $pmw
    set pmw = "$&pmb"
    set ugfw = "$&ugfb"
  end
  if routp > $routw
    set routw = "$&routp"
  end
  if routn > $routw
    set routw = "$&routn"
  end
end
let ugfm = $ugfw/1e6
echo "pm_deg = $pmw"
echo "ugf_mhz = $&ugfm"
echo "rout_ohm = $routw"
echo "rout_max_ohm = $&rout_max"
.endc
.end
