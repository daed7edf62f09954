alkid_conveyor operating point and saturation margins
.param vdd=1.2
.include ../cells/alkid_conveyor.sp

* SUPPLIES AND CONTROLS
Vdd vdd 0 {vdd}
Vdut vddc 0 {vdd}
Vpd pd 0 0
Vpdb pdb 0 {vdd}
Vset settle 0 pwl(0 0 1n {vdd} 200n {vdd} 201n 0)

* BIAS STAND-IN
Ibn vdd vbn 5u
XMRN vbn vbn 0 0 sg13_lv_nmos w=2u l=2u ng=1
Ibp vbp 0 5u
XMRP vbp vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=1

* QUIET INPUTS
Vcm cm 0 0.6
Rsp cm inp 50
Rsn cm inn 50

XDUT vddc 0 vbn vbp pd pdb settle inp inn vg alkid_conveyor
Cload vg 0 80f

.control
save vg i(vdut) @n.xdut.xmb1.nsg13_lv_pmos[vds] @n.xdut.xmb1.nsg13_lv_pmos[vdss] @n.xdut.xmr1.nsg13_lv_nmos[vds] @n.xdut.xmr1.nsg13_lv_nmos[vdss] @n.xdut.xmb2.nsg13_lv_nmos[vds] @n.xdut.xmb2.nsg13_lv_nmos[vdss] @n.xdut.xmnp.nsg13_lv_nmos[vds] @n.xdut.xmnp.nsg13_lv_nmos[vdss] @n.xdut.xmbp.nsg13_lv_nmos[vds] @n.xdut.xmbp.nsg13_lv_nmos[vdss] @n.xdut.xmnn.nsg13_lv_nmos[vds] @n.xdut.xmnn.nsg13_lv_nmos[vdss] @n.xdut.xmbn.nsg13_lv_nmos[vds] @n.xdut.xmbn.nsg13_lv_nmos[vdss] @n.xdut.xmon.nsg13_lv_nmos[vds] @n.xdut.xmon.nsg13_lv_nmos[vdss] @n.xdut.xmonn.nsg13_lv_nmos[vds] @n.xdut.xmonn.nsg13_lv_nmos[vdss] @n.xdut.xmr2.nsg13_lv_pmos[vds] @n.xdut.xmr2.nsg13_lv_pmos[vdss] @n.xdut.xmpp.nsg13_lv_pmos[vds] @n.xdut.xmpp.nsg13_lv_pmos[vdss] @n.xdut.xmap.nsg13_lv_pmos[vds] @n.xdut.xmap.nsg13_lv_pmos[vdss] @n.xdut.xmpn.nsg13_lv_pmos[vds] @n.xdut.xmpn.nsg13_lv_pmos[vdss] @n.xdut.xman.nsg13_lv_pmos[vds] @n.xdut.xman.nsg13_lv_pmos[vdss] @n.xdut.xmop.nsg13_lv_pmos[vds] @n.xdut.xmop.nsg13_lv_pmos[vdss] @n.xdut.xmopn.nsg13_lv_pmos[vds] @n.xdut.xmopn.nsg13_lv_pmos[vdss]
tran 1n 1.5u

* SETTLED VALUES
let last = length(time) - 1
let vds = @n.xdut.xmb1.nsg13_lv_pmos[vds]
let vdss = @n.xdut.xmb1.nsg13_lv_pmos[vdss]
let margin_xmb1 = abs(vds[last]) - abs(vdss[last])
let vds = @n.xdut.xmr1.nsg13_lv_nmos[vds]
let vdss = @n.xdut.xmr1.nsg13_lv_nmos[vdss]
let margin_xmr1 = abs(vds[last]) - abs(vdss[last])
let vds = @n.xdut.xmb2.nsg13_lv_nmos[vds]
let vdss = @n.xdut.xmb2.nsg13_lv_nmos[vdss]
let margin_xmb2 = abs(vds[last]) - abs(vdss[last])
let vds = @n.xdut.xmnp.nsg13_lv_nmos[vds]
let vdss = @n.xdut.xmnp.nsg13_lv_nmos[vdss]
let margin_xmnp = abs(vds[last]) - abs(vdss[last])
let vds = @n.xdut.xmbp.nsg13_lv_nmos[vds]
let vdss = @n.xdut.xmbp.nsg13_lv_nmos[vdss]
let margin_xmbp = abs(vds[last]) - abs(vdss[last])
let vds = @n.xdut.xmnn.nsg13_lv_nmos[vds]
let vdss = @n.xdut.xmnn.nsg13_lv_nmos[vdss]
let margin_xmnn = abs(vds[last]) - abs(vdss[last])
let vds = @n.xdut.xmbn.nsg13_lv_nmos[vds]
let vdss = @n.xdut.xmbn.nsg13_lv_nmos[vdss]
let margin_xmbn = abs(vds[last]) - abs(vdss[last])
let vds = @n.xdut.xmon.nsg13_lv_nmos[vds]
let vdss = @n.xdut.xmon.nsg13_lv_nmos[vdss]
let margin_xmon = abs(vds[last]) - abs(vdss[last])
let vds = @n.xdut.xmonn.nsg13_lv_nmos[vds]
let vdss = @n.xdut.xmonn.nsg13_lv_nmos[vdss]
let margin_xmonn = abs(vds[last]) - abs(vdss[last])
let vds = @n.xdut.xmr2.nsg13_lv_pmos[vds]
let vdss = @n.xdut.xmr2.nsg13_lv_pmos[vdss]
let margin_xmr2 = abs(vds[last]) - abs(vdss[last])
let vds = @n.xdut.xmpp.nsg13_lv_pmos[vds]
let vdss = @n.xdut.xmpp.nsg13_lv_pmos[vdss]
let margin_xmpp = abs(vds[last]) - abs(vdss[last])
let vds = @n.xdut.xmap.nsg13_lv_pmos[vds]
let vdss = @n.xdut.xmap.nsg13_lv_pmos[vdss]
let margin_xmap = abs(vds[last]) - abs(vdss[last])
let vds = @n.xdut.xmpn.nsg13_lv_pmos[vds]
let vdss = @n.xdut.xmpn.nsg13_lv_pmos[vdss]
let margin_xmpn = abs(vds[last]) - abs(vdss[last])
let vds = @n.xdut.xman.nsg13_lv_pmos[vds]
let vdss = @n.xdut.xman.nsg13_lv_pmos[vdss]
let margin_xman = abs(vds[last]) - abs(vdss[last])
let vds = @n.xdut.xmop.nsg13_lv_pmos[vds]
let vdss = @n.xdut.xmop.nsg13_lv_pmos[vdss]
let margin_xmop = abs(vds[last]) - abs(vdss[last])
let vds = @n.xdut.xmopn.nsg13_lv_pmos[vds]
let vdss = @n.xdut.xmopn.nsg13_lv_pmos[vdss]
let margin_xmopn = abs(vds[last]) - abs(vdss[last])
let margin_min = margin_xmb1
if margin_xmr1 lt margin_min
  let margin_min = margin_xmr1
end
if margin_xmb2 lt margin_min
  let margin_min = margin_xmb2
end
if margin_xmnp lt margin_min
  let margin_min = margin_xmnp
end
if margin_xmbp lt margin_min
  let margin_min = margin_xmbp
end
if margin_xmnn lt margin_min
  let margin_min = margin_xmnn
end
if margin_xmbn lt margin_min
  let margin_min = margin_xmbn
end
if margin_xmon lt margin_min
  let margin_min = margin_xmon
end
if margin_xmonn lt margin_min
  let margin_min = margin_xmonn
end
if margin_xmr2 lt margin_min
  let margin_min = margin_xmr2
end
if margin_xmpp lt margin_min
  let margin_min = margin_xmpp
end
if margin_xmap lt margin_min
  let margin_min = margin_xmap
end
if margin_xmpn lt margin_min
  let margin_min = margin_xmpn
end
if margin_xman lt margin_min
  let margin_min = margin_xman
end
if margin_xmop lt margin_min
  let margin_min = margin_xmop
end
if margin_xmopn lt margin_min
  let margin_min = margin_xmopn
end
let idut = i(vdut)
let ivdd_ua = -idut[last]*1e6
let vgdc = v(vg)
let vg_dc = vgdc[last]
print margin_xmb1 margin_xmr1 margin_xmb2 margin_xmnp margin_xmbp margin_xmnn margin_xmbn margin_xmon margin_xmonn margin_xmr2 margin_xmpp margin_xmap margin_xmpn margin_xman margin_xmop margin_xmopn
print margin_min ivdd_ua vg_dc
.endc
.end
