ALKID frame: the co-simulated sequencer's settle count and frame period against its RTL
.include ../cells/alkid_top.sp
.include macro_fixture.sp
.include host_pins.sp
.include sequencer_cosim.sp
.param vdd=1.2 t_release=100n t_stop=1.25u

* DEFINED START
* PD is high from the start, so the run begins at the power-down operating point.
VSUP vdd 0 {vdd}
VPD pdsrc 0 pwl(0 {vdd} {t_release} {vdd} {t_release+200p} 0)
VTONEP srcp 0 0.6
VTONEN srcn 0 0.6

.control
save v(sq_clk) v(sq_biasok) v(sq_ready) v(sq_strobe)
tran 0.5n 1.25u
meas tran biasok_at when v(sq_biasok)=$&half_supply rise=1
meas tran ready_at when v(sq_ready)=$&half_supply rise=1

* Clock edges at the sequencer from BIASOK's rise up to READY's; the RTL takes two
* synchroniser edges and six settle edges.
let ready_cycles = 0
let edge = 1
while edge le 16
  meas tran edge_at when v(sq_clk)=$&half_supply rise=$&edge from=$&biasok_at
  if edge_at le ready_at
    let ready_cycles = ready_cycles + 1
  end
  let edge = edge + 1
end

* Strobe to strobe over four frames; the RTL's frame is nine clock cycles, 180 ns.
meas tran strobe1 when v(sq_strobe)=$&half_supply rise=1 from=$&ready_at
meas tran strobe2 when v(sq_strobe)=$&half_supply rise=2 from=$&ready_at
meas tran strobe3 when v(sq_strobe)=$&half_supply rise=3 from=$&ready_at
meas tran strobe4 when v(sq_strobe)=$&half_supply rise=4 from=$&ready_at
let period1 = (strobe2 - strobe1)*1e9
let period2 = (strobe3 - strobe2)*1e9
let period3 = (strobe4 - strobe3)*1e9
let frame_min_ns = period1
let frame_max_ns = period1
if period2 lt frame_min_ns
  let frame_min_ns = period2
end
if period3 lt frame_min_ns
  let frame_min_ns = period3
end
if period2 gt frame_max_ns
  let frame_max_ns = period2
end
if period3 gt frame_max_ns
  let frame_max_ns = period3
end
print ready_cycles frame_min_ns frame_max_ns
.endc
.end
