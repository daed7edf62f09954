ALKID powerup_quiet: supply and reference ramp together with PD low, and 30 mV rms at 25 MHz gives no hit in 20 frames
.include ../cells/alkid_top.sp
.include macro_fixture.sp
.include sequencer_cosim.sp
* t_stop leaves the 20 judged frames after READY at 1.4 us, later than READY at any corner.
.param vdd=1.2 amp_mv=30 freq=25meg t_ramp=1u t_stop=5.4u
.param vref_start=0 vref_on=1p vref_rise={t_ramp}
.csparam t_stop={t_stop}

* SUPPLY
* VDD and the host's reference ramp together from zero with PD held low, as a reference on the
* same rail does, so the reference is never ahead of the supply.
VSUP vdd 0 pwl(0 0 {t_ramp} {vdd})

* HOST DRIVERS
* CLK, PD and THR come from kit buffers on the same rising supply, so their swing follows VDD.
VCLKHOST clkhost 0 pulse(0 {vdd} {clk_delay} 100p 100p {0.5/fclk-100p} {1/fclk})
VPDHOST pdhost 0 0
VTHR3 thr3host 0 {thr3*vdd}
VTHR2 thr2host 0 {thr2*vdd}
VTHR1 thr1host 0 {thr1*vdd}
VTHR0 thr0host 0 {thr0*vdd}
XCLKBUF clksrc clkhost vdd 0 sg13g2_buf_1
XPDBUF pdsrc pdhost vdd 0 sg13g2_buf_1
XTHRBUF3 thr3src thr3host vdd 0 sg13g2_buf_1
XTHRBUF2 thr2src thr2host vdd 0 sg13g2_buf_1
XTHRBUF1 thr1src thr1host vdd 0 sg13g2_buf_1
XTHRBUF0 thr0src thr0host vdd 0 sg13g2_buf_1
RCLK clksrc clk 50
RTHR3 thr3src thr3 1k
RTHR2 thr2src thr2 1k
RTHR1 thr1src thr1 1k
RTHR0 thr0src thr0 1k

* OUTPUT LOADS
XLREADY ready_load ready vdd 0 sg13g2_inv_1
XLFLAG flag_load flag vdd 0 sg13g2_inv_1
XLHIT hit_load hit vdd 0 sg13g2_inv_1

* TONE
* Present from the start with its peaks on the clock's rising edges, as in the quiet deck.
BTONEP srcp 0 V = 0.6 + {amp_mv*1e-3/sqrt(2)}*sin({2*pi*freq}*(time - clk_delay) + {pi/2})
BTONEN srcn 0 V = 0.6 - {amp_mv*1e-3/sqrt(2)}*sin({2*pi*freq}*(time - clk_delay) + {pi/2})

.control
save v(ready) v(hit) v(flag) v(sq_strobe) v(vdd) v(vref) v(xdut.int) v(xdut.xcore.hold)
tran 0.5n $&t_stop
let ready_at = -1
meas tran ready_at when v(ready)=$&half_supply rise=1
if ready_at gt 0
  meas tran vdd_at_ready find v(vdd) at=$&ready_at
  meas tran vref_at_ready find v(vref) at=$&ready_at
  let ready_ns = ready_at*1e9
  print ready_ns vdd_at_ready vref_at_ready

* WINDOWS
* INT less HOLD just before the first three strobes after READY; the first is discarded.
  let strobe = 1
  while strobe le 3
    meas tran strobe_at when v(sq_strobe)=$&half_supply rise=$&strobe from=$&ready_at
    let read_at = strobe_at - 0.2n
    meas tran int_at find v(xdut.int) at=$&read_at
    meas tran hold_at find v(xdut.xcore.hold) at=$&read_at
    let window_mv = (int_at - hold_at)*1e3
    echo "window $&strobe at $&strobe_at: $&window_mv mV"
    let strobe = strobe + 1
  end

* HITS
* HIT shows frame n from 20 ns after its strobe; frame 1 is the discarded one.
  let hits = 0
  let missing = 0
  let frame = 2
  while frame le 21
    let sample_at = ready_at + 180n*frame + 110n
    let level = -1
    meas tran level find v(hit) at=$&sample_at
    if level gt half_supply
      let hits = hits + 1
    end
    if level lt 0
      let missing = missing + 1
    end
    let frame = frame + 1
  end
  if missing = 0
    print hits
  end
else
  echo "ready_missing = 1"
end
.endc
.end
