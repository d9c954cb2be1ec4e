* npn13G2 terminal and VBIC core values along a collector-current grid at one VCE
.param nx=1 vce_v=1.0 first_a=1e-9 last_a=3e-3 per_decade=4
.csparam units = {nx}
.csparam first = {first_a}
.csparam last = {last_a}
.csparam per_decade = {per_decade}

* DEVICE UNDER TEST
* The emitter is grounded and the collector source sets the terminal VCE exactly. Vc is an AC short, so
* i(vc)/i(vb) in the ac run is the short-circuit current gain h21.
Vc c 0 dc {vce_v}
Vb b 0 dc 0.8 ac 1
X1 c b 0 0 npn13G2 Nx={nx} le=900n we=70n

* SOLVER
* A few bias points give a singular matrix on the first Newton step, after which the thermal node holds NaN
* and every homotopy fails, depending also on the rise left by the previous analysis. The 1e15 ohm shunt on
* each node removes the singularity and adds under 2 fA, and the nodeset starts every solve from no rise.
* gmin is lowered from its 1e-12 S because the junction shunts would carry about 3 pA at 1 V of VCE, more than
* the device itself at the first rows of the cold curves.
.option rshunt=1e15 gmin=1e-15
.nodeset v(x1.t)=0

.control
* CARD VALUES FOR THE TEMPERATURE SCALING
op
let re_card = @x1:npn13g2_nx_vbic[re]
let xre = @x1:npn13g2_nx_vbic[xre]
let rbx_card = @x1:npn13g2_nx_vbic[rbx]
let xrbx = @x1:npn13g2_nx_vbic[xrbx]
let tnom_c = @x1:npn13g2_nx_vbic[tnom]
let rcx_card = @x1:npn13g2_nx_vbic[rcx]
let xrcx = @x1:npn13g2_nx_vbic[xrcx]
let rci_card = @x1:npn13g2_nx_vbic[rci]
let xrci = @x1:npn13g2_nx_vbic[xrci]
print re_card xre rbx_card xrbx tnom_c rcx_card xrcx rci_card xrci

* OVERLAP CAPACITANCES
* cbeo and cbco sit across the terminals outside the VBIC core, so the op values cbe and cbc leave them out.
let cbeo_card = @x1:npn13g2_nx_vbic[cbeo]
let cbco_card = @x1:npn13g2_nx_vbic[cbco]
print cbeo_card cbco_card

* VBE SWEEP
* The self-heated DC sweep maps collector current to terminal VBE. Each grid current is found by linear
* interpolation of VBE in log Ic, which is nearly exact at 1 mV steps. The sweep ends at 1.2 V, above the
* 3 mA per emitter of every corner (near 1.1 V at wcs, -40 C and VCE 0.4 V) and short of the thermal
* runaway that the larger devices reach at VCE 1.6 V.
dc vb 0.2 1.2 1m
let log_ic = ln(abs(i(vc)))
set sweep = $curplot

* GRID POINTS
* The grid is first_a times 10^(k/per_decade) per emitter, ending at last_a, which need not lie on a
* decade step.
let decades = log10(last/first)
let steps = floor(decades*per_decade + 1e-6)
let count = steps + 1
if (steps < decades*per_decade - 1e-6)
  let count = steps + 2
end
echo points = $&count

let k = 0
while k < count
  setplot $sweep
  let target = first*10^(k/per_decade)*units
  if (k > steps)
    let target = last*units
  end
  let log_target = ln(target)
  meas dc vbe_found when log_ic=$&log_target rise=1
  set point = "$&k"
  echo target_$point = $&target
  echo vbe_$point = $&vbe_found
  alter vb dc = $&vbe_found

  * OPERATING POINT
  op
  let ic = -i(vc)
  let ib = -i(vb)
  let rise = v(x1.t)
  let vbe_core = @q.x1.qnpn13g2[vbe]
  let gm = @q.x1.qnpn13g2[gm]
  let go = @q.x1.qnpn13g2[go]
  let gpi = @q.x1.qnpn13g2[gpi]
  let gx = @q.x1.qnpn13g2[gx]
  let cpi = @q.x1.qnpn13g2[cbe] + @q.x1.qnpn13g2[cbex]
  let cmu = @q.x1.qnpn13g2[cbc] + @q.x1.qnpn13g2[cbcx] + @q.x1.qnpn13g2[cbep]
  let ccs = @q.x1.qnpn13g2[cbcp]
  echo ic_$point = $&ic
  echo ib_$point = $&ib
  echo rise_$point = $&rise
  echo vbecore_$point = $&vbe_core
  echo gm_$point = $&gm
  echo go_$point = $&go
  echo gpi_$point = $&gpi
  echo gx_$point = $&gx
  echo cpi_$point = $&cpi
  echo cmu_$point = $&cmu
  echo ccs_$point = $&ccs

  * TERMINAL FT
  * fT is f times |h21| at the first frequency where |h21| falls to 10, or to a tenth of its 1 Hz value where
  * that is lower. The point then lies on the -20 dB/decade slope, well above f_beta and well below the
  * excess phase and Cmu feed-through near fT itself. A fixed level is used because near BVCEO the terminal
  * base current passes through zero and the 1 Hz gain grows without bound.
  ac dec 20 1 1e12
  let h21 = mag(i(vc)/i(vb))
  let level = 10
  if (h21[0] < 100)
    let level = h21[0]/10
  end
  meas ac f_level when h21=$&level fall=1
  let ft = f_level*level
  echo ft_$point = $&ft
  setplot $sweep
  let k = k + 1
end
.endc
.end
