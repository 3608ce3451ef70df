jiaseg stage compression bench: the four-segment stage and match from an ideal gate-bus source

.include $ROOT/benches/drive.inc

vpa vdd_pa 0 {vdd}
vdd vdd 0 {vdd}
itemp 0 temp_sense 1m
rtemp temp_sense 0 1k tc1=1m

* STAGE AND LOAD
xps gbus vg drain vdd_pa vdd 0 s0 s1 s2 s3 s0b s1b s2b s3b sense sense_enb jiaseg_power_stage
xmatch drain rf_out vdd_pa 0 jiaseg_lmatch
rload rf_out 0 50
vs0 s0 0 {vdd}
vs1 s1 0 {vdd}
vs2 s2 0 {vdd}
vs3 s3 0 {vdd}
vs0b s0b 0 0
vs1b s1b 0 0
vs2b s2b 0 0
vs3b s3b 0 0
vsense sense 0 {vdd}
vsenseb sense_enb 0 {vdd}

* GATE BUS
* The stacked sines of drive.inc straight on the bus, above the DC level that gives the stage its
* quiescent current, so nothing but the stage and its load compresses. Rb and its pin hang on the
* bus with no current.
vbus gbus drive dc 0.9

* FUNDAMENTAL
bcos fcos 0 v = v(rf_out) * cos(2 * pi * 2.45e9 * time)
bsin fsin 0 v = v(rf_out) * sin(2 * pi * 2.45e9 * time)

.control
setcs root = "$ROOT"
save v(rf_out) v(drain) v(xps.d0) v(gbus) v(fcos) v(fsin) i(vpa) v(temp_sense) v(vdd)

* CONDITIONS
op
let run_temp = 27 + (v(temp_sense) - 1) / 1m
let run_vdd = v(vdd)
echo "run_temp_c = $&run_temp"
echo "run_vdd_v = $&run_vdd"

* QUIESCENT POINT
* The bus level at which the four segments draw the held target of 11 mA.
dc vbus 0.4 1.6 1m
meas dc bus_dc find v(gbus) when i(vpa)=-11m cross=1
set bus_dc = "$&bus_dc"
alter vbus dc = $bus_dc
echo "bus_dc_v = $bus_dc"

* RF INTEGRATION
* Here in the deck's own control section, because ngspice ignores an option in a sourced script
* (benches/drive.ngs gives the choice and the step limits).
if reference_steps eq 1
  option method=trap reltol=1e-4
else
  option method=trap reltol=3e-4
end
* The small-signal reference below runs at the sweep's steps of up to 15 ps, which at tt read the
* macro's small-signal gain 0.057 dB low. This bench's reference was not held against an AC gain,
* so its compression may read low by a like amount.

* SMALL SIGNAL
* The operating point again, so that the first transient does not follow the DC sweep's plot.
op
set period = 408.1632653e-12
set drive_index = 0
set drive_peak = 0
set drive_time = 0
set drive_cycles = 0
let step_peak = 0.02
let step_cycles = 100
source $root/benches/drive.ngs
let window_start = $drive_time - 10 * $period
meas tran cos_part avg v(fcos) from=$&window_start to=$drive_time
meas tran sin_part avg v(fsin) from=$&window_start to=$drive_time
let reference_gain = 10 * log10((2 * sqrt(cos_part^2 + sin_part^2))^2 / 100) + 30 - 20 * log10(0.02)
echo "stage_gain_db = $&reference_gain"

* STEPS
* Rising bus amplitudes of 100 cycles each, the last 10 measured, until 2.5 dB of compression.
* The vectors live in the transient's plot, which the pauses keep.
let previous_compression = 0
let previous_output = 0
let previous_amplitude = 0
let previous_d0 = 0
let previous_drain = 0
let found = 0
foreach amplitude 0.1 0.2 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.9
  let step_peak = $amplitude
  let step_cycles = 100
  source $root/benches/drive.ngs
  let window_start = $drive_time - 10 * $period
  meas tran cos_part avg v(fcos) from=$&window_start to=$drive_time
  meas tran sin_part avg v(fsin) from=$&window_start to=$drive_time
  meas tran drain_low min v(drain) from=$&window_start to=$drive_time
  meas tran d0_low min v(xps.d0) from=$&window_start to=$drive_time
  meas tran supply avg i(vpa) from=$&window_start to=$drive_time
  let output_peak = 2 * sqrt(cos_part^2 + sin_part^2)
  let output_dbm = 10 * log10(output_peak^2 / 100) + 30
  let compression = reference_gain - (output_dbm - 20 * log10($amplitude))
  let stage_current_ma = -1000 * supply
  echo "stage step: bus $amplitude V, $&output_dbm dBm out, $&compression dB compressed, drain low $&drain_low V, d0 low $&d0_low V, $&stage_current_ma mA"
  if found eq 0
    if compression ge 1
      let share = (1 - previous_compression) / (compression - previous_compression)
      let p1db = previous_output + share * (output_dbm - previous_output)
      let p1db_bus = previous_amplitude + share * ($amplitude - previous_amplitude)
      let p1db_d0 = previous_d0 + share * (d0_low - previous_d0)
      let p1db_drain = previous_drain + share * (drain_low - previous_drain)
      let found = 1
    end
  end
  let previous_compression = compression
  let previous_output = output_dbm
  let previous_amplitude = $amplitude
  let previous_d0 = d0_low
  let previous_drain = drain_low
  if compression gt 2.5
    break
  end
end

* FIGURES
echo "stage_found = $&found"
if found eq 1
  echo "stage_p1db_dbm = $&p1db"
  echo "stage_p1db_bus_v = $&p1db_bus"
  echo "stage_p1db_d0_low_v = $&p1db_d0"
  echo "stage_p1db_drain_low_v = $&p1db_drain"
end
quit 0
.endc
.end
