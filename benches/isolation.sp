jiaseg isolation bench: off-segment gates at full drive against the constant-current threshold

.include $ROOT/spice/jiaseg.spice
.include $ROOT/benches/tester.inc

.param fin=2.45g

rload rf_out 0 50

* THRESHOLD DEVICE
* A copy of one segment's common-source device, swept alone for the corner's constant-current
* threshold at the quiescent drain voltage of the segments.
vdcc dcc 0 dc 1.6
vgcc gcc 0 dc 0
xcc dcc gcc 0 0 sg13_hv_nmos w=240u l=0.45u ng=40

* SOURCE
* Twenty stacked sines, each starting on a whole cycle, give a stepped drive with its phase kept.
* They are zero through the trim and are set before each sweep.
rsource source rf_in 50
vrf0 source s1 sin(0 0 {fin} 0)
vrf1 s1 s2 sin(0 0 {fin} 0)
vrf2 s2 s3 sin(0 0 {fin} 0)
vrf3 s3 s4 sin(0 0 {fin} 0)
vrf4 s4 s5 sin(0 0 {fin} 0)
vrf5 s5 s6 sin(0 0 {fin} 0)
vrf6 s6 s7 sin(0 0 {fin} 0)
vrf7 s7 s8 sin(0 0 {fin} 0)
vrf8 s8 s9 sin(0 0 {fin} 0)
vrf9 s9 s10 sin(0 0 {fin} 0)
vrf10 s10 s11 sin(0 0 {fin} 0)
vrf11 s11 s12 sin(0 0 {fin} 0)
vrf12 s12 s13 sin(0 0 {fin} 0)
vrf13 s13 s14 sin(0 0 {fin} 0)
vrf14 s14 s15 sin(0 0 {fin} 0)
vrf15 s15 s16 sin(0 0 {fin} 0)
vrf16 s16 s17 sin(0 0 {fin} 0)
vrf17 s17 s18 sin(0 0 {fin} 0)
vrf18 s18 s19 sin(0 0 {fin} 0)
vrf19 s19 0 sin(0 0 {fin} 0)

* TIMESTEP PACER
* The trim and the sweeps share one transient, because the co-simulated logic cannot restart in a
* second one. The trim runs at up to 1 ns steps; from the first sweep on, this bench-only RC driven
* at twice the carrier holds the steps near 7 ps through the truncation-error control.
.param rf_start=6.6u
vpace pace 0 sin(0 10 {2 * fin} {rf_start})
rpace pace pace_load 10
cpace pace_load 0 1p

.control
save v(rf_out) v(vddd) v(xdut.xps.d0) v(xdut.xps.g0) v(xdut.xps.g1) v(xdut.xps.g2) v(xdut.xps.g3) i(vdcc) v(gcc)
set period = 408.1632653e-12
set rf_start = 6.6e-6

* FULL DRIVE
* Each run stops exactly on a whole cycle, where every source crosses zero, so that the sources for
* the next run can be set without a step in the drive.
* Levels are dBm + 30; run 1 gives them outright, run 2 as offsets from the compression found by
* run 1. Run 1 starts with the small-signal step at -25 dBm, whose gain is the reference for both
* runs, and steps 2 dB in 60 cycles; run 2 steps 0.5 dB from 5 dB below to 1 dB above, since
* drive above about +11.5 dBm stops ngspice with a time step too small. Runs 3 and 4 hold one and
* two segments at the compressed drive for 98 cycles each; the peaks are taken over the last 50.
set compression = 40
set start = $rf_start
foreach run 1 2 3 4
  if $run eq 1
    set levels = ( 5 22 24 26 28 30 32 34 36 38 40 )
    set cycles = ( 49 60 60 60 60 60 60 60 60 60 60 )
  end
  if $run eq 2
    set levels = ( 25 25.5 26 26.5 27 27.5 28 28.5 29 29.5 30 30.5 31 )
    set cycles = ( 110 60 60 60 60 60 60 60 60 60 60 60 60 )
  end
  if $run eq 3
    set levels = ( 30 )
    set cycles = ( 98 )
    alter vsel1 dc = 0
    alter vsel0 dc = 0
  end
  if $run eq 4
    set levels = ( 30 )
    set cycles = ( 98 )
    alter vsel0 dc = $level
  end

  * stacked sources of this run
  let start = $start
  let run_start = start
  let previous = 0
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
    let peak = previous
    if $k le $#levels
      let dbm = $levels[$k] - 30
      if $run ne 1
        let dbm = $compression + $levels[$k] - 60
      end
      let peak = sqrt(0.4 * 10^(dbm / 10))
    end
    let increment = peak - previous
    let element = $k - 1
    alter vrf$&element sin = [ 0 $&increment 2.45e9 $&start ]
    let previous = peak
    if $k le $#levels
      let start = start + $cycles[$k] * $period
    end
  end
  set start = "$&start"

  * run up to the end of this step sequence
  if $run eq 1
    stop when time = $start
    tran 1n 8.0u 0 1n
    let level = v(vddd)[0]
    set level = "$&level"
    meas tran drain find v(xdut.xps.d0) at=$rf_start
    set quiescent_drain = "$&drain"
  else
    delete all
    stop when time = $start
    resume
  end

  * compression from runs 1 and 2
  if $run le 2
    let stop = run_start
    let found = 0
    foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13
      if $k le $#levels
        let stop = stop + $cycles[$k] * $period
        let from = stop - 10 * $period
        let level_here = $levels[$k]
        if $run eq 2
          let level_here = $compression + $levels[$k] - 30
        end
        meas tran output rms v(rf_out) from=$&from to=$&stop
        let gain = 20 * log10(output) - level_here
        if $run eq 1
          if $k eq 1
            set small_signal = "$&gain"
          end
        end
        let small_signal = $small_signal
        if $k gt 1
          if found eq 0
            if gain lt small_signal - 1
              let share = (previous_gain - small_signal + 1) / (previous_gain - gain)
              let crossing = previous_level + share * (level_here - previous_level)
              set crossing = "$&crossing"
              let found = 1
            end
          end
        end
        let previous_gain = gain
        let previous_level = level_here
      end
    end
    if found eq 1
      set compression = $crossing
    end
    set found = "$&found"
  end

  * off-segment gate peaks
  if $run ge 3
    let stop = start
    let from = stop - 50 * $period
    if $run eq 3
      meas tran g1 max v(xdut.xps.g1) from=$&from to=$&stop
      meas tran g2 max v(xdut.xps.g2) from=$&from to=$&stop
      meas tran g3 max v(xdut.xps.g3) from=$&from to=$&stop
      let higher = (g1 + g2 + abs(g1 - g2)) / 2
      let peak_one = (higher + g3 + abs(higher - g3)) / 2
      set peak_one = "$&peak_one"
    end
    if $run eq 4
      meas tran g2 max v(xdut.xps.g2) from=$&from to=$&stop
      meas tran g3 max v(xdut.xps.g3) from=$&from to=$&stop
      let peak_two = (g2 + g3 + abs(g2 - g3)) / 2
      set peak_two = "$&peak_two"
    end
  end
end
let full_drive = $compression - 30
echo "full_drive_dbm = $&full_drive"
echo "full_drive_found = $found"

* CONSTANT-CURRENT THRESHOLD
delete all
* 100 nA times W/L at the quiescent drain voltage of the segments.
alter vdcc dc = $quiescent_drain
dc vgcc 0.2 1.2 2m
let target = -100n * 240 / 0.45
meas dc threshold find v(gcc) when i(vdcc)=$&target
let peak_gate = ($peak_one + $peak_two + abs($peak_one - $peak_two)) / 2
let margin = 1000 * (threshold - peak_gate)
let peak_one_mv = 1000 * $peak_one
let peak_two_mv = 1000 * $peak_two
let threshold_mv = 1000 * threshold
echo "peak_off_gate_one_mv = $&peak_one_mv"
echo "peak_off_gate_two_mv = $&peak_two_mv"
echo "threshold_mv = $&threshold_mv"
echo "off_gate_margin_mv = $&margin"
.endc
.end
