ALKID function: supply ramp, late reference, quiet, power-down, release, wake, quiet again, power-down
.include ../cells/alkid_top.sp
.include macro_fixture.sp
.include host_pins.sp
.include sequencer_cosim.sp
.param vdd=1.2 freq=25meg
.param vref_start=0 vref_on=1.6u vref_rise=100n
.param t_down1=3.0u t_up1=3.3u t_wake=4.2u t_quiet=4.9u t_down2=5.5u t_end=5.8u
.csparam t_down1={t_down1} t_up1={t_up1} t_wake={t_wake} t_quiet={t_quiet} t_end={t_end}

* SUPPLY AND POWER-DOWN
* VDD ramps in 1 us with PD low, and the host's reference only comes up after it.
VSUP vdd 0 pwl(0 0 1u {vdd})
VPD pdsrc 0 pwl(0 0 {t_down1} 0 {t_down1+200p} {vdd} {t_up1} {vdd} {t_up1+200p} 0
+ {t_down2} 0 {t_down2+200p} {vdd})

* TONE
VAMP amp 0 pwl(0 30 {t_wake} 30 {t_wake+1n} 80 {t_quiet} 80 {t_quiet+1n} 30)
BTONEP srcp 0 V = 0.6 + v(amp)*{1e-3/sqrt(2)}*sin({2*pi*freq}*time + {pi/4})
BTONEN srcn 0 V = 0.6 - v(amp)*{1e-3/sqrt(2)}*sin({2*pi*freq}*time + {pi/4})

.control
save v(ready) v(flag) v(hit) v(sq_biasok) v(vref)
tran 0.5n 5.8u
let high = 0.6
let errors = 0

* Start-up: nothing before BIASOK, and BIASOK only once VREF is valid
meas tran biasok_at when v(sq_biasok)=high rise=1
meas tran vref_ok_at when v(vref)=0.45 rise=1
meas tran ready_at when v(ready)=high rise=1
if ready_at lt vref_ok_at
  let errors = errors + 1
  echo "step failed: READY rose before VREF was valid"
end
meas tran ready_early max v(ready) from=0 to=$&biasok_at
meas tran flag_early max v(flag) from=0 to=$&biasok_at
if ready_early gt high
  let errors = errors + 1
  echo "step failed: READY high before BIASOK"
end
if flag_early gt high
  let errors = errors + 1
  echo "step failed: FLAG high before BIASOK"
end

* Quiet tone after start-up
meas tran flag_quiet1 max v(flag) from=0 to=$&t_down1
if flag_quiet1 gt high
  let errors = errors + 1
  echo "step failed: FLAG rose on 30 mV after start-up"
end

* Power-down
let check_at = t_up1 - 20n
meas tran ready_down1 find v(ready) at=$&check_at
meas tran flag_down1 find v(flag) at=$&check_at
if ready_down1 gt high
  let errors = errors + 1
  echo "step failed: READY high in power-down"
end
if flag_down1 gt high
  let errors = errors + 1
  echo "step failed: FLAG high in power-down"
end

* Release to READY
meas tran ready_again when v(ready)=high rise=1 from=$&t_up1
let release_ns = (ready_again - t_up1)*1e9
if release_ns gt 300
  let errors = errors + 1
  echo "step failed: READY later than 300 ns after release"
end

* Quiet tone after release
meas tran flag_quiet2 max v(flag) from=$&t_up1 to=$&t_wake
if flag_quiet2 gt high
  let errors = errors + 1
  echo "step failed: FLAG rose on 30 mV after release"
end

* Wake
let wake_by = t_wake + 600n
meas tran flag_wake find v(flag) at=$&wake_by
if flag_wake lt high
  let errors = errors + 1
  echo "step failed: no FLAG within 600 ns of the 80 mV tone"
end

* Quiet after wake: FLAG held, HIT low again within two frames
let quiet_by = t_quiet + 450n
meas tran flag_held find v(flag) at=$&quiet_by
meas tran hit_quiet find v(hit) at=$&quiet_by
if flag_held lt high
  let errors = errors + 1
  echo "step failed: FLAG not held after the tone fell to 30 mV"
end
if hit_quiet gt high
  let errors = errors + 1
  echo "step failed: HIT still high two frames after the tone fell to 30 mV"
end

* Power-down again
let end_check = t_end - 20n
meas tran ready_down2 find v(ready) at=$&end_check
meas tran flag_down2 find v(flag) at=$&end_check
if ready_down2 gt high
  let errors = errors + 1
  echo "step failed: READY high after the second power-down"
end
if flag_down2 gt high
  let errors = errors + 1
  echo "step failed: FLAG high after the second power-down"
end
print errors
print release_ns
.endc
.end
