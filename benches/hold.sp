* hold_section cascade with tap loads
.include $ROOT/cells/tap.spice

.param cm = 0.82
.option method=gear reltol=1e-4

* Supplies, section 0 on its own rail for power
Vdd vdd 0 {vdd}
Vdd0 vdd0 0 {vdd}
Iref0 vdd0 iref0 20u
Iref1 vdd iref1 20u
Iref2 vdd iref2 20u

* Bit clock, rising at 420 ps plus whole UIs
Vck ck 0 pulse(0 {vdd} 400p 40p 40p 360p 800p)
Vckb ckb 0 pulse({vdd} 0 400p 40p 40p 360p 800p)

* Data, each level starting 200 ps after a rising edge
Vdp dp 0 pwl(0 {cm} 2195p {cm+0} 2245p {cm+0.075} 2995p {cm+0.075} 3045p {cm-0.075} 3795p {cm-0.075} 3845p {cm+0.075} 6195p {cm+0.075} 6245p {cm-0.075} 7795p {cm-0.075} 7845p {cm+0.075} 8595p {cm+0.075} 8645p {cm-0.075} 9395p {cm-0.075} 9445p {cm+0.005} 10195p {cm+0.005} 10245p {cm-0.005} 10995p {cm-0.005} 11045p {cm+0.005} 11795p {cm+0.005} 11845p {cm-0.005} 12595p {cm-0.005} 12645p {cm+0.075} 13395p {cm+0.075} 13445p {cm-0.075} 14195p {cm-0.075} 14245p {cm+0})
Vdn dn 0 pwl(0 {cm} 2195p {cm+0} 2245p {cm-0.075} 2995p {cm-0.075} 3045p {cm+0.075} 3795p {cm+0.075} 3845p {cm-0.075} 6195p {cm-0.075} 6245p {cm+0.075} 7795p {cm+0.075} 7845p {cm-0.075} 8595p {cm-0.075} 8645p {cm+0.075} 9395p {cm+0.075} 9445p {cm-0.005} 10195p {cm-0.005} 10245p {cm+0.005} 10995p {cm+0.005} 11045p {cm-0.005} 11795p {cm-0.005} 11845p {cm+0.005} 12595p {cm+0.005} 12645p {cm-0.075} 13395p {cm-0.075} 13445p {cm+0.075} 14195p {cm+0.075} 14245p {cm+0})
Rsp dp in0p 100
Rsn dn in0n 100

* Three sections in cascade
X0 in0p in0n ck ckb iref0 out0p out0n vdd0 0 hold_section
X1 out0p out0n ck ckb iref1 out1p out1n vdd 0 hold_section
X2 out1p out1n ck ckb iref2 out2p out2n vdd 0 hold_section

* One tap on sections 0 and 1 at 0.6 V +/- 0.15 V of weight; section 2 is there as section 1's
* load, and its own output, which no row judges, drives no tap
Vwp wps 0 0.75
Vwn wns 0 0.45
Rwp wps wp 1k
Rwn wns wn 1k
Itap0 vdd tiref0 20u
Itap1 vdd tiref1 20u
XT0 out0p out0n wp wn tiref0 t0p t0n vdd 0 tap
XT1 out1p out1n wp wn tiref1 t1p t1n vdd 0 tap

.control
set num_threads=1
save in0p in0n out0p out0n out1p out1n out2p out2n x0.midp x0.midn ck vdd0 i(vdd0)
save @n.x0.xmsp.nsg13_lv_pmos[vth] @n.x0.xmsn.nsg13_lv_pmos[vth]
save @n.x0.xmtp.nsg13_lv_nmos[vth] @n.x0.xmtn.nsg13_lv_nmos[vth]
echo "hold: transient of 21 UI"
* 10 ps steps, chosen by halving at tt: at 5 ps the gain was 0.90140 against 0.90144, the held
* error 0.862 against 0.858% and the settling 677.4 against 677.2 ps
tran 10p 17.2n

let vin = v(in0p) - v(in0n)
let vout0 = v(out0p) - v(out0n)
let vout1 = v(out1p) - v(out1n)
let ui = 800e-12
let edge0 = 420e-12

* Held values, level k is sampled at edge k+1 and held until edge k+2
echo "hold: reading held values"
let first = 2
let last = 16
let nlev = last + 1
let din = vector(nlev)
let dout0 = vector(nlev)
let dout1 = vector(nlev)
let k = first
while k <= last
  let tsample = edge0 + (k + 1)*ui - 20e-12
  let thold0 = tsample + ui
  let thold1 = tsample + 2*ui
  let a = -1e30
  let b = -1e30
  let c = -1e30
  meas tran a find vin at=$&tsample
  meas tran b find vout0 at=$&thold0
  meas tran c find vout1 at=$&thold1
  if a < -1e29 or b < -1e29 or c < -1e29
    echo "error: a held value was not measured at level $&k"
    quit 1
  end
  let din[k] = a
  let dout0[k] = b
  let dout1[k] = c
  let k = k + 1
end

* Gains by least squares, large and small levels apart
let sxy = 0
let sxx = 0
let sxy1 = 0
let sxx1 = 0
let sxys = 0
let sxxs = 0
let k = first
while k <= last
  if abs(din[k]) > 0.1
    let sxy = sxy + din[k]*dout0[k]
    let sxx = sxx + din[k]*din[k]
    let sxy1 = sxy1 + dout0[k]*dout1[k]
    let sxx1 = sxx1 + dout0[k]*dout0[k]
  else
    if abs(din[k]) > 0.005
      let sxys = sxys + din[k]*dout0[k]
      let sxxs = sxxs + din[k]*din[k]
    end
  end
  let k = k + 1
end
let gain = sxy/sxx
let gain_second = sxy1/sxx1
let gain_small = sxys/sxxs

* Worst held-value error at full swing
let error_pct = 0
let k = first
while k <= last
  if abs(din[k]) > 0.1
    let err = 100*abs(dout0[k] - gain*din[k])/abs(gain*din[k])
    if err > error_pct
      let error_pct = err
    end
  end
  let k = k + 1
end

* Settling of sections 0 and 1 after every full-swing step
* The next section's master starts tracking when ck falls and kicks the output, so the
* settling is also read up to that instant alone, and the kick is read on its own.
echo "hold: settling"
let settle = 0
let settle_step = 0
let kick = 0
let k = first + 1
while k <= last
  let step = dout0[k] - dout0[k - 1]
  if abs(step) > 0.1
    let section = 0
    while section <= 1
      let tedge = edge0 + (k + 1 + section)*ui + 20e-12
      let tfall = tedge + ui/2 - 40e-12
      let tend = tedge + ui - 40e-12
      if section = 0
        let final = dout0[k]
        let tol = 0.01*abs(step)
        let dev = abs(vout0 - final)
      else
        let final = dout1[k]
        let tol = 0.01*abs(dout1[k] - dout1[k - 1])
        let dev = abs(vout1 - final)
      end
      let t = -1e30
      let peak = -1e30
      let atfall = -1e30
      meas tran t when dev=$&tol cross=last from=$&tedge to=$&tend
      meas tran peak max dev from=$&tfall to=$&tend
      meas tran atfall find dev at=$&tfall
      if t < -1e29 or peak < -1e29 or atfall < -1e29
        echo "error: settling of section $&section not measured at level $&k"
        quit 1
      end

      * A step still outside the band when ck falls has not settled before the kick
      let u = t
      if atfall < tol
        meas tran u when dev=$&tol cross=last from=$&tedge to=$&tfall
      end
      let settle = max(settle, t - tedge)
      let settle_step = max(settle_step, u - tedge)
      let kick = max(kick, peak/tol)
      let section = section + 1
    end
  end
  let k = k + 1
end
let settle_ps = settle*1e12
let settle_step_ps = settle_step*1e12
let kick_pct = kick

* Common modes and power over the run
let cmi = (v(in0p) + v(in0n))/2
let cmo0 = (v(out0p) + v(out0n))/2
let cmo1 = (v(out1p) + v(out1n))/2
let cmo2 = (v(out2p) + v(out2n))/2
let cm_in_v = -1e30
let cm_out_v = -1e30
let cm_out1_v = -1e30
let cm_out2_v = -1e30
let idd = -1e30
meas tran cm_in_v avg cmi from=2n to=17n
meas tran cm_out_v avg cmo0 from=2n to=17n
meas tran cm_out1_v avg cmo1 from=2n to=17n
meas tran cm_out2_v avg cmo2 from=2n to=17n
meas tran idd avg i(vdd0) from=2n to=17n
if cm_in_v < -1e29 or cm_out_v < -1e29 or cm_out1_v < -1e29 or cm_out2_v < -1e29 or idd < -1e29
  echo "error: a common mode or the supply current was not measured"
  quit 1
end
let supply = v(vdd0)
let power_mw = -1000*idd*supply[0]

* Switch overdrive at the swing ends, master at the end of tracking and slave 280 ps into tracking
let odmp = v(in0p) - v(ck) - abs(@n.x0.xmsp.nsg13_lv_pmos[vth])
let odmn = v(in0n) - v(ck) - abs(@n.x0.xmsn.nsg13_lv_pmos[vth])
let odsp = v(ck) - v(x0.midp) - @n.x0.xmtp.nsg13_lv_nmos[vth]
let odsn = v(ck) - v(x0.midn) - @n.x0.xmtn.nsg13_lv_nmos[vth]
let od_master_v = 10
let od_slave_v = 10
let k = first
while k <= last
  if abs(din[k]) > 0.1
    let tsample = edge0 + (k + 1)*ui - 20e-12
    let tslave = tsample + 300e-12
    let a = -1e30
    let b = -1e30
    let c = -1e30
    let d = -1e30
    meas tran a find odmp at=$&tsample
    meas tran b find odmn at=$&tsample
    meas tran c find odsp at=$&tslave
    meas tran d find odsn at=$&tslave
    if a < -1e29 or b < -1e29 or c < -1e29 or d < -1e29
      echo "error: a switch overdrive was not measured at level $&k"
      quit 1
    end
    let od_master_v = min(od_master_v, min(a, b))
    let od_slave_v = min(od_slave_v, min(c, d))
  end
  let k = k + 1
end

echo "gain = $&gain"
echo "gain_small = $&gain_small"
echo "gain_second = $&gain_second"
echo "error_pct = $&error_pct"
echo "settle_ps = $&settle_ps"
echo "settle_step_ps = $&settle_step_ps"
echo "kick_pct = $&kick_pct"
echo "cm_in_v = $&cm_in_v"
echo "cm_out_v = $&cm_out_v"
echo "cm_out1_v = $&cm_out1_v"
echo "cm_out2_v = $&cm_out2_v"
echo "power_mw = $&power_mw"
echo "od_master_v = $&od_master_v"
echo "od_slave_v = $&od_slave_v"
.endc

.end
