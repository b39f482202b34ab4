excess_delay width jitter, estimated from .noise

* This is an estimate from small-signal .noise, because transient devices are
* silent in ngspice. Each ramp's source current noise is integrated over the ramp, and the noise
* of its inverter at the trip point is referred to its input and divided by the ramp's mean slope.
* The path is the loop's coarse code at the corner (5, 1 and 11 at typical, slow_cold and
* fast_hot) and fine 64, with ramp times taken from ed_range and, for the fine ramp, from ed_steps
* (fine 64 less fine 0, plus an estimate of 0.5, 0.85 and 0.35 ns for the fine ramp at fine 0
* at typical, slow_cold and fast_hot). The fine stage's sinks are the coarse stage's source and
* degeneration with a switch in their tail, whose 0.6 kohm is left out. The bias is made noiseless
* here, so the noise of the two vbn nets is not included. r and f are uncorrelated, so the width
* jitter is sqrt(2) times one path.

.option sparse

* CORNER
* The LSB is the line's unit delay as dtc_tdc measures it.
.param delta_ps={vdd > 1.9 ? 212 : (vdd < 1.7 ? 350 : 260)}
.param tcoarse={vdd > 1.9 ? 11.9n : (vdd < 1.7 ? 3.5n : 8.4n)}
.param tfine={vdd > 1.9 ? 2.3n : (vdd < 1.7 ? 7.7n : 3.9n)}
.csparam vdd_c={vdd}
.csparam delta_c={delta_ps}
.csparam tcoarse_c={tcoarse}
.csparam tfine_c={tfine}

* SUPPLY AND BIAS
vdda vdda 0 {vdd}
xbias vdda 0 0 vdda vdda ib_ed bias
xbp ib_ed ib_ed vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ the block's input diode and mirror
xbm vbn ib_ed vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
ib vdda vbn dc 0 ac 1
xbn vbn vbn ys 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xrb ys 0 0 sky130_fd_pr__res_high_po w=1 l=316.2
cquiet vbn 0 1u

* The block itself is placed in power-down, so that its stage subcircuit is available here. Left
* active with no bias current, its start-up boost made every point of the dc sweep a gmin search.
xidle vdda 0 ib_idle 0 vdda 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ro fo excess_delay

* RAMP SOURCE AT THE TRIP POINT
xa vdda 0 vbn vdda vdda ra za qa excess_delay_stage
vra ra_s 0 {vdd/2}
vsense ra_s ra 0
hsense ni 0 vsense 1

* INVERTER AT THE TRIP POINT
xb vdda 0 vbn vdda 0 rb zb qb excess_delay_stage
vrb rb 0 dc {vdd/2} ac 1

.control
let half = const.vdd_c/2
* 5 mV steps: at slow_cold every point of the sweep needs a gmin search, and the interpolated trip
* point lands within a few uV of a 0.1 mV sweep's.
dc vrb 0.4 1.4 5m
meas dc v_trip when v(qb)=$&half
alter vrb dc = $&v_trip
alter vra dc = $&v_trip
op
let i_ramp = i(vsense)
let v_trip = dc1.v_trip

* source current noise, integrated over each ramp
noise v(ni) ib dec 40 1k 20G
setplot noise1
let f = frequency
let s = onoise_spectrum*onoise_spectrum
let n = length(f)
let fl = f[0,n-2]
let fh = f[1,n-1]
let pi = 3.14159265
* the fine ramp runs on two sources, which halves its relative variance
compose tramp values 1 1
let tramp[0] = const.tcoarse_c
let tramp[1] = const.tfine_c
compose share values 1 0.5
let var_ramp = 0
let k = 0
while k < 2
  let tr = tramp[k]
  let w = (sin(pi*f*tr)/(pi*f))^2
  let g = s*w
  let gl = g[0,n-2]
  let gh = g[1,n-1]
  let var_ramp = var_ramp + share[k]*mean((gl+gh)/2*(fh-fl))*(n-1)/(op1.i_ramp*op1.i_ramp)
  let k = k + 1
end

* inverter noise at its trip point, referred to its input and divided by each ramp's mean slope
noise v(qb) vrb dec 40 1k 20G
setplot noise3
let gain = onoise_spectrum[0]/inoise_spectrum[0]
setplot noise4
let v_in = onoise_total/noise3.gain
let dv = const.vdd_c - op1.v_trip
let var_inv = (const.tcoarse_c^2 + const.tfine_c^2)*v_in*v_in/(dv*dv)

let path_ps = sqrt(noise1.var_ramp + var_inv)*1e12
let ramp_ps = sqrt(noise1.var_ramp)*1e12
let inv_ps = sqrt(var_inv)*1e12
let width_jitter_ps = sqrt(2)*path_ps
let width_jitter_lsb = width_jitter_ps/const.delta_c
let i_ramp_ua = op1.i_ramp*1e6
let v_trip = op1.v_trip
echo "i_ramp_ua = $&i_ramp_ua"
echo "v_trip = $&v_trip"
echo "ramp_path_ps = $&ramp_ps"
echo "inverter_path_ps = $&inv_ps"
echo "width_jitter_ps = $&width_jitter_ps"
echo "width_jitter_lsb = $&width_jitter_lsb"
.endc
.end
