Input device sizing, nfet_01v8 at L 0.15 um

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* device under test, 96 fingers of 3 um as M1
.param width=288 fingers=96 finger={width/fingers}
xm1 d g 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w={width} nf={fingers}
+ ad={int((fingers+1)/2)*finger*0.29} as={int((fingers+2)/2)*finger*0.29}
+ pd={2*int((fingers+1)/2)*(finger+0.29)} ps={2*int((fingers+2)/2)*(finger+0.29)}

* drain held at the expected VDS, drain current read out as v(out)
vd d 0 dc 0.65
hout out 0 vd 1

* servo the gate to the target current at DC only
* The 1 H choke opens the loop at RF and the 1 uF cap shorts the source to it there.
vtarget target 0 dc -1m
eservo bias 0 out target 1e6
lchoke bias g 1
ccouple sx g 1u

* noiseless source, reactance from a series inductor
vsource source 0 dc 0 ac 1
rsource source sl 50 noisy=0
lsource sl sx 1p

.control
set numdgt=4
set width=200

* constants and sweep points
let f0 = 2.44e9
let w0 = 2*pi*f0
let boltzmann = 1.380649e-23
let t0 = 290
let width = 288
compose densities values 2.5 5 7.5 10 12.5 15 17.4 20 25 30 40 55 75
let rows = length(densities)

* source impedances of the noise runs
let r1 = 50
let r2 = 200
let x1 = 100
let x2 = 250
let x3 = 400

* result columns
let density = vector(rows)
let current_ma = vector(rows)
let vgs = vector(rows)
let gm_ms = vector(rows)
let gm_id = vector(rows)
let cgg_ff = vector(rows)
let ft_ghz = vector(rows)
let nfmin_db = vector(rows)
let nfcheck_db = vector(rows)
let ropt = vector(rows)
let xopt = vector(rows)

let k = 0
while k < rows
  let density[k] = densities[k]
  let present = densities[k]
  echo "running $&present uA/um"
  let target = densities[k]*1e-6*width
  alter vtarget dc = -target

  * bias point and gm
  op
  setplot const
  let current_ma[k] = -op1.i(vd)*1e3
  let vgs[k] = op1.v(g)
  let gm = @m.xm1.msky130_fd_pr__nfet_01v8[gm]
  let gm_ms[k] = gm*1e3
  let gm_id[k] = gm/(-op1.i(vd))
  destroy op1

  * gate capacitance from the gate admittance, drain at AC ground
  alter rsource resistance = 1e-3
  alter lsource inductance = 1e-15
  ac lin 1 $&f0 $&f0
  setplot const
  let cgg = imag(-ac1.i(vsource))/w0
  let cgg_ff[k] = cgg*1e15
  let ft_ghz[k] = gm/(2*pi*cgg)/1e9
  destroy ac1

  * input-referred noise at four source impedances
  alter rsource resistance = $&r1
  alter lsource inductance = $&x1/w0
  noise v(out) vsource lin 1 $&f0 $&f0
  setplot const
  let s11 = noise1.inoise_spectrum^2
  destroy noise1
  alter lsource inductance = $&x2/w0
  noise v(out) vsource lin 1 $&f0 $&f0
  setplot const
  let s12 = noise1.inoise_spectrum^2
  destroy noise1
  alter lsource inductance = $&x3/w0
  noise v(out) vsource lin 1 $&f0 $&f0
  setplot const
  let s13 = noise1.inoise_spectrum^2
  destroy noise1
  alter rsource resistance = $&r2
  alter lsource inductance = $&x1/w0
  noise v(out) vsource lin 1 $&f0 $&f0
  setplot const
  let s21 = noise1.inoise_spectrum^2
  destroy noise1

  * fit S(R, X) = Sv + Si*(R^2 + X^2) + 2*A*R + 2*B*X
  let d12 = (s12 - s11)/(x2 - x1)
  let d23 = (s13 - s12)/(x3 - x2)
  let si = (d23 - d12)/(x3 - x1)
  let bterm = (d12 - si*(x1 + x2))/2
  let aterm = ((s21 - s11) - si*(r2^2 - r1^2))/(2*(r2 - r1))
  let sv = s11 - si*(r1^2 + x1^2) - 2*aterm*r1 - 2*bterm*x1

  * optimum source and minimum noise figure
  let xo = -bterm/si
  let ro = sqrt((sv - bterm^2/si)/si)
  let fmin = 1 + (2*si*ro + 2*aterm)/(4*boltzmann*t0)
  let ropt[k] = ro
  let xopt[k] = xo
  let nfmin_db[k] = 10*log10(fmin)

  * confirm with a run at the optimum source
  alter rsource resistance = $&ro
  alter lsource inductance = $&xo/w0
  noise v(out) vsource lin 1 $&f0 $&f0
  setplot const
  let fcheck = 1 + noise1.inoise_spectrum^2/(4*boltzmann*t0*ro)
  let nfcheck_db[k] = 10*log10(fcheck)
  destroy noise1

  let k = k + 1
end

echo
echo "nfet_01v8, L 0.15 um, 96 x 3 um, VDS 0.65 V, tt, 27 C, 2.44 GHz"
print density current_ma vgs gm_ms gm_id cgg_ff ft_ghz nfmin_db nfcheck_db ropt xopt
.endc
.end
