alkid_conveyor operating point, saturation margins and settling after power-down release
.param vdd=1.2 amp_mv=80 freq=25meg t_release=100n t_settle=230n t_stop=3.1u pd_start=1
.csparam t_release={t_release} freq={freq}
.include ../cells/alkid_bias.sp
.include ../cells/alkid_conveyor.sp

* SUPPLIES AND CONTROLS
* PD_START = 0 gives the active operating point; 1 holds PD high until T_RELEASE, with SETTLE
* high from power-down until T_SETTLE after release as the sequencer drives it.
Vdd vdd 0 {vdd}
Vdut vddc 0 {vdd}
Vpd pd 0 pwl(0 {pd_start*vdd} {t_release} {pd_start*vdd} {t_release+0.5n} 0)
Vpdb pdb 0 pwl(0 {vdd-pd_start*vdd} {t_release} {vdd-pd_start*vdd} {t_release+0.5n} {vdd})
Vset settle 0 pwl(0 {pd_start*vdd} {t_release+t_settle} {pd_start*vdd} {t_release+t_settle+0.5n} 0)

* BIAS
* The bias cell on the bench supply, so VBN carries its own spread over the corners and the
* conveyor's supply current stays apart. VREF only sets BIASOK.
Vbref vref 0 0.5
XBIAS vdd 0 pd pdb vref vbn vbp biasok alkid_bias

* TONE
* Present from the start, so the couplings carry it through power-down and release.
BTONEP sp 0 V = 0.6 + {amp_mv*1e-3/sqrt(2)}*sin({2*pi*freq}*time + {pi/4})
BTONEN sn 0 V = 0.6 - {amp_mv*1e-3/sqrt(2)}*sin({2*pi*freq}*time + {pi/4})
Rsp sp inp 50
Rsn sn inn 50

XDUT vddc 0 vbn vbp pd pdb settle inp inn vg gateok alkid_conveyor
CGATEOK gateok 0 3f

* SQUARER INPUTS
* Copies of the gate MIMs and pair of alkid_squarer, biased through large resistors.
XC1 vg g1 cap_cmim w=18.5u l=18.5u
XT1 vdd g1 0 0 sg13_lv_nmos w=0.9u l=1u ng=6
XR1 g1 b1 0 rhigh w=0.5u l=340u b=0
Vb1 b1 0 0.3
XC2 vg g2 cap_cmim w=21.2u l=21.2u
XT2 0 g2 vdd vdd sg13_lv_pmos w=3.12u l=1u ng=6
XR2 g2 b2 0 rhigh w=0.5u l=340u b=0
Vb2 b2 0 {vdd-0.4}

.control
* OPERATING POINT
alterparam pd_start=0
reset
op
* SATURATION MARGINS
* Every device that carries bias current, except the switches that are meant to sit in triode
* while on (XMOH, XMAN, XMBN, XMREFS, XMRS, XMCPH, XMVT).
let margin_min = 1
let margin_ref = abs(@n.xdut.xmref.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmref.nsg13_lv_pmos[vdss])
if margin_ref lt margin_min
  let margin_min = margin_ref
end
let margin_sn = abs(@n.xdut.xmsn.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmsn.nsg13_lv_pmos[vdss])
if margin_sn lt margin_min
  let margin_min = margin_sn
end
let margin_nd = abs(@n.xdut.xmnd.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmnd.nsg13_lv_nmos[vdss])
if margin_nd lt margin_min
  let margin_min = margin_nd
end
let margin_sr = abs(@n.xdut.xmsr.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmsr.nsg13_lv_pmos[vdss])
if margin_sr lt margin_min
  let margin_min = margin_sr
end
let margin_rn = abs(@n.xdut.xmrn.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmrn.nsg13_lv_nmos[vdss])
if margin_rn lt margin_min
  let margin_min = margin_rn
end
let margin_rp = abs(@n.xdut.xmrp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmrp.nsg13_lv_pmos[vdss])
if margin_rp lt margin_min
  let margin_min = margin_rp
end
let margin_np = abs(@n.xdut.xmnp.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmnp.nsg13_lv_nmos[vdss])
if margin_np lt margin_min
  let margin_min = margin_np
end
let margin_pp = abs(@n.xdut.xmpp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmpp.nsg13_lv_pmos[vdss])
if margin_pp lt margin_min
  let margin_min = margin_pp
end
let margin_nn = abs(@n.xdut.xmnn.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmnn.nsg13_lv_nmos[vdss])
if margin_nn lt margin_min
  let margin_min = margin_nn
end
let margin_pn = abs(@n.xdut.xmpn.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmpn.nsg13_lv_pmos[vdss])
if margin_pn lt margin_min
  let margin_min = margin_pn
end
let margin_a = abs(@n.xdut.xma.nsg13_lv_pmos[vds]) - abs(@n.xdut.xma.nsg13_lv_pmos[vdss])
if margin_a lt margin_min
  let margin_min = margin_a
end
let margin_b = abs(@n.xdut.xmb.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmb.nsg13_lv_nmos[vdss])
if margin_b lt margin_min
  let margin_min = margin_b
end
let margin_cp = abs(@n.xdut.xmcp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmcp.nsg13_lv_pmos[vdss])
if margin_cp lt margin_min
  let margin_min = margin_cp
end
let margin_cn = abs(@n.xdut.xmcn.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmcn.nsg13_lv_nmos[vdss])
if margin_cn lt margin_min
  let margin_min = margin_cn
end
let margin_s1 = abs(@n.xdut.xms1.nsg13_lv_nmos[vds]) - abs(@n.xdut.xms1.nsg13_lv_nmos[vdss])
if margin_s1 lt margin_min
  let margin_min = margin_s1
end
let margin_s2 = abs(@n.xdut.xms2.nsg13_lv_nmos[vds]) - abs(@n.xdut.xms2.nsg13_lv_nmos[vdss])
if margin_s2 lt margin_min
  let margin_min = margin_s2
end
let margin_st = abs(@n.xdut.xmst.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmst.nsg13_lv_nmos[vdss])
if margin_st lt margin_min
  let margin_min = margin_st
end
let margin_sd = abs(@n.xdut.xmsd.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmsd.nsg13_lv_pmos[vdss])
if margin_sd lt margin_min
  let margin_min = margin_sd
end
let margin_sm = abs(@n.xdut.xmsm.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmsm.nsg13_lv_pmos[vdss])
if margin_sm lt margin_min
  let margin_min = margin_sm
end
let margin_cpr = abs(@n.xdut.xmcpr.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmcpr.nsg13_lv_pmos[vdss])
if margin_cpr lt margin_min
  let margin_min = margin_cpr
end
let margin_cps = abs(@n.xdut.xmcps.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmcps.nsg13_lv_nmos[vdss])
if margin_cps lt margin_min
  let margin_min = margin_cps
end
let margin_cns = abs(@n.xdut.xmcns.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmcns.nsg13_lv_pmos[vdss])
if margin_cns lt margin_min
  let margin_min = margin_cns
end
let margin_cnr = abs(@n.xdut.xmcnr.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmcnr.nsg13_lv_nmos[vdss])
if margin_cnr lt margin_min
  let margin_min = margin_cnr
end
let margin_opr = abs(@n.xdut.xmopr.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmopr.nsg13_lv_pmos[vdss])
if margin_opr lt margin_min
  let margin_min = margin_opr
end
let margin_fpr = abs(@n.xdut.xmfpr.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmfpr.nsg13_lv_pmos[vdss])
if margin_fpr lt margin_min
  let margin_min = margin_fpr
end
let margin_fps = abs(@n.xdut.xmfps.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmfps.nsg13_lv_nmos[vdss])
if margin_fps lt margin_min
  let margin_min = margin_fps
end
let margin_fns = abs(@n.xdut.xmfns.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmfns.nsg13_lv_pmos[vdss])
if margin_fns lt margin_min
  let margin_min = margin_fns
end
let margin_fnr = abs(@n.xdut.xmfnr.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmfnr.nsg13_lv_nmos[vdss])
if margin_fnr lt margin_min
  let margin_min = margin_fnr
end
let margin_onr = abs(@n.xdut.xmonr.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmonr.nsg13_lv_nmos[vdss])
if margin_onr lt margin_min
  let margin_min = margin_onr
end
let margin_fp = abs(@n.xdut.xmfp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmfp.nsg13_lv_pmos[vdss])
if margin_fp lt margin_min
  let margin_min = margin_fp
end
let margin_fn = abs(@n.xdut.xmfn.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmfn.nsg13_lv_nmos[vdss])
if margin_fn lt margin_min
  let margin_min = margin_fn
end
let margin_op = abs(@n.xdut.xmop.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmop.nsg13_lv_pmos[vdss])
if margin_op lt margin_min
  let margin_min = margin_op
end
let margin_on = abs(@n.xdut.xmon.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmon.nsg13_lv_nmos[vdss])
if margin_on lt margin_min
  let margin_min = margin_on
end
print margin_ref margin_sn margin_nd margin_sr margin_rn margin_rp margin_np margin_pp margin_nn margin_pn margin_a margin_b margin_cp margin_cn margin_s1 margin_s2 margin_st margin_sd margin_sm margin_cpr margin_cps margin_cns margin_cnr margin_opr margin_fpr margin_fps margin_fns margin_fnr margin_onr margin_fp margin_fn margin_op margin_on
let ivdd_ua = -i(vdut)*1e6
let vg_dc = v(vg)
print margin_min ivdd_ua vg_dc

* POWER-DOWN CURRENT
alterparam pd_start=1
reset
op
let ipd_na = -i(vdut)*1e9
print ipd_na

* RELEASE WITH THE TONE ON
save vg
tran 0.2n 3.1u
linearize v(vg)
let dt = time[1] - time[0]
let period = floor(1/($&freq*dt) + 0.5)
let stride = floor(5e-9/dt + 0.5)
let wins = floor((length(time) - period)/stride)
let phase = 2*pi*$&freq*time
let vs = v(vg)*sin(phase)
let vc = v(vg)*cos(phase)
let vv = v(vg)
let swing = vector(wins)
let level = vector(wins)
let ends = vector(wins)
let k = 0
while k < wins
  let first = k*stride
  let last = first + period - 1
  let swing[k] = 2*sqrt(mean(vs[first,last])^2 + mean(vc[first,last])^2)
  let level[k] = mean(vv[first,last])
  let ends[k] = time[last]
  let k = k + 1
end

* FINAL VALUES
* Taken over the last 360 ns, more than five gate-coupling time constants after SETTLE falls.
* The run must be steady there, or no settling figure is printed.
let tail = floor(360e-9/(stride*dt))
let swing_final = mean(swing[wins-tail,wins-1])
let level_final = mean(level[wins-tail,wins-1])
let drift = vecmax(abs(swing[wins-tail,wins-1]/swing_final - 1))
let vg_swing_mv = swing_final*1e3
let vg_level = level_final
print vg_swing_mv vg_level drift
if drift lt 0.004
  let k = 0
  let settle_at = ends[0]
  let level_at = ends[0]
  while k < wins - tail
    if abs(swing[k]/swing_final - 1) gt 0.02
      let settle_at = ends[k]
    end
    if abs(level[k] - level_final) gt 5e-3
      let level_at = ends[k]
    end
    let k = k + 1
  end
  let settle_ns = (settle_at - $&t_release)*1e9
  let level_settle_ns = (level_at - $&t_release)*1e9
  print settle_ns level_settle_ns
end
.endc
.end
