ALKID pdrel: power-down release to ready
.include ../cells/alkid_top.sp
.include macro_fixture.sp
.param vdd=1.2 t_release=100n band=2m thr_code=0
.csparam t_release={t_release} band={band}
.options method=gear reltol=1e-4

VSUP vdd 0 {vdd}
VPD pdsrc 0 pwl(0 {vdd} {t_release} {vdd} {t_release+200p} 0)
* Code 0 and no tone keep INT at VR once frames run, so VR has one final value.
VTONEP srcp 0 0.6
VTONEN srcn 0 0.6

.control
save v(ready) v(xdut.vbn) v(xdut.vgn) v(xdut.vgp) v(xdut.xcore.vr)
tran 0.2n 900n
meas tran ready_at when v(ready)=$&half_supply rise=1

* Each bias counts as settled from the last time it leaves a 2 mV band around its final value.
let latest = ready_at
foreach node xdut.vbn xdut.vgn xdut.vgp xdut.xcore.vr
  let final = v($node)[length(v($node))-1]
  let error = abs(v($node) - final)
  let settled_at = -1
  meas tran settled_at when error=band cross=last
  if settled_at gt latest
    let latest = settled_at
  end
  if settled_at lt 0
    let latest = 1
  end
end
let ready_ns = (latest - t_release)*1e9
if latest lt 1
  print ready_ns
end
let ready_pin_ns = (ready_at - t_release)*1e9
print ready_pin_ns
.endc
.end
