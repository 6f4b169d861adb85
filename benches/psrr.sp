* psrr: supply rejection of the whole tap at full weight
.include $ROOT/cells/tap.spice
.include $ROOT/benches/tap_dut.inc

* supply with 1 V of AC on it
Vdd vdd 0 dc {vdd} ac 1

* data pins held at their driver, weight +300 mV
Vdp dsp 0 0
Vdn dsn 0 0
Vwp wp 0 0.75
Vwn wn 0 0.45
Xdut dsp dsn wp wn outp outn vdd 0 tap_dut

.control
set num_threads=1
save outp outn

* one point a decade, 1, 10 and 100 MHz
ac dec 1 1meg 100meg
let f = frequency
if length(f) <> 3 or abs(f[2] - 100e6) > 1
  echo "error: the sweep is not 1, 10 and 100 MHz"
  quit 1
end
let dm = 20*log10(mag(v(outp) - v(outn)))
let cm = 20*log10(mag((v(outp) + v(outn))/2))
let dm1 = dm[0]
let dm10 = dm[1]
let dm100 = dm[2]
let cm1 = cm[0]
let cm10 = cm[1]
let cm100 = cm[2]
echo "dm_1mhz_db = $&dm1"
echo "dm_10mhz_db = $&dm10"
echo "dm_100mhz_db = $&dm100"
echo "cm_1mhz_db = $&cm1"
echo "cm_10mhz_db = $&cm10"
echo "cm_100mhz_db = $&cm100"
.endc
.end
