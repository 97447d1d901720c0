Gg zero-TC point of nfet_01v8 at the LNA input device size

* M1 geometry and drain voltage
vd d 0 0.85
vg g 0 0.8
xm d g 0 0 sky130_fd_pr__nfet_01v8 w=312.5 l=0.15 nf=125 as=90.62 ad=90.62 ps=697.5 pd=697.5

.control
set num_threads=1

* SWEEPS
foreach t -40 27 85
  option temp=$t
  dc vg 0.3 1.2 0.002
  let id = -i(vd)
  let gg = real(8.617333e-5*($t + 273.15)*deriv(id, v(g))/id)
end

* ZERO-TC POINT
let gcold = dc1.gg
let groom = dc2.gg
let ghot = dc3.gg
let dg = gcold - ghot
meas dc vgs_ztc_v when dg=0 cross=1 from=0.5
meas dc gg_ztc find groom at=vgs_ztc_v

* UICM PARAMETERS
* eta is the slope factor, 1/max(Gg) over 0.3 to 0.46 V (weak inversion). The threshold at each
* temperature is taken where Gg falls to 2/3 of that maximum, which is the UICM
* point qs = 1 in saturation. alpha_th is its slope from -40 to 85 C.
let eta = 1/vecmax(groom[2,80])
let gth_cold = 2*vecmax(gcold[2,80])/3
let gth_room = 2*vecmax(groom[2,80])/3
let gth_hot = 2*vecmax(ghot[2,80])/3
meas dc vth_cold when gcold=gth_cold cross=1 from=0.35
meas dc vth_room when groom=gth_room cross=1 from=0.35
meas dc vth_hot when ghot=gth_hot cross=1 from=0.35
let alpha_th = (vth_cold - vth_hot)/125
let vp_ztc = alpha_th*300.15/eta
let vgs_uicm = vth_room + eta*vp_ztc
let uicm_error_mv = 1000*(vgs_ztc_v - vgs_uicm)
let ic_ztc = ((2/(eta*gg_ztc) - 1)^2 - 1)/4
print eta alpha_th vth_room vgs_uicm
print uicm_error_mv ic_ztc
.endc
.end
