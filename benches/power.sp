* power: idle supply power from a transient
.include $ROOT/cells/tap.spice
.include $ROOT/benches/tap_dut.inc

Vdd vdd 0 {vdd}
Vdp dsp 0 0
Vdn dsn 0 0
Vw w 0 0.6
Xdut dsp dsn w w outp outn vdd 0 tap_dut

.option method=gear reltol=1e-4
.control
set num_threads=1
save vdd vdd#branch
tran 100p 200n
meas tran idd avg vdd#branch from=100n to=200n
if idd < 0
  meas tran vsupply avg v(vdd) from=100n to=200n
  let power = -1000*idd*vsupply
  echo "power_mw = $&power"
end
.endc
.end
