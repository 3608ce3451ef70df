jiaseg rf bench: trim, then four- and two-segment drive sweeps at 2.45 GHz

.include $ROOT/spice/jiaseg.spice
.include $ROOT/benches/tester.inc

.param fin=2.45g

rload rf_out 0 50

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
save v(rf_out) v(source) i(vpa) i(vdd) i(vddd) v(vdd) v(vdd_pa) v(vddd) v(trim_done) v(trim_fault)
+ v(code_out0) v(code_out1) v(code_out2) v(code_out3) v(code_out4) v(code_out5) v(code_out6) v(code_out7)
set period = 408.1632653e-12
set rf_start = 6.6e-6

* SWEEPS
* Each sweep stops exactly on a whole cycle, where every source crosses zero, so that the sources
* for the next sweep can be set without a step in the drive.
* Levels are dBm + 30; run 1 gives them outright, runs 2 and 3 as offsets from the compression
* found by run 1. Run 1 starts with the small-signal step at -25 dBm, whose gain is the reference
* for P1dB, and finds compression roughly with 2 dB steps of 60 cycles. Run 2 measures P1dB in
* 0.5 dB steps from 5 dB below to 1 dB above it, after three steps 9 to 11 dB below it for the
* back-off PAE. Run 3 takes two segments in 2 dB steps from 10 to 2 dB below it. A step that
* follows a jump of more than 2 dB lasts 110 cycles, five bias time constants and ten measured
* cycles. Drive near +10 dBm and above can stop ngspice with a time step too small, so run 2 ends
* 1 dB above the rough compression and run 3 2 dB below it.
set compression = 40
set start = $rf_start
set marks = ( )
foreach run 1 2 3
  if $run eq 1
    set levels = ( 5 22 24 26 28 30 32 34 36 38 40 )
    set cycles = ( 49 60 60 60 60 60 60 60 60 60 60 )
  end
  if $run eq 2
    set levels = ( 19 20 21 25 25.5 26 26.5 27 27.5 28 28.5 29 29.5 30 30.5 31 )
    set cycles = ( 110 60 60 110 60 60 60 60 60 60 60 60 60 60 60 60 )
  end
  if $run eq 3
    set levels = ( 20 22 24 26 28 )
    set cycles = ( 110 60 60 60 60 )
    alter vsel1 dc = 0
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

  * run up to the end of this sweep
  if $run eq 1
    stop when time = $start
    tran 1n 8.0u 0 1n
  else
    delete all
    stop when time = $start
    resume
  end

  * trim result, once
  if $run eq 1
    let high = v(vddd)[0] / 2
    let done = 0
    let fault = 0
    let code = 0
    meas tran done find v(trim_done) at=$rf_start
    meas tran fault find v(trim_fault) at=$rf_start
    foreach k 0 1 2 3 4 5 6 7
      meas tran bit find v(code_out$k) at=$rf_start
      let code = code + (bit gt high) * 2^$k
    end
    let done = done gt high
    let fault = fault gt high
    echo "trim_code = $&code"
    echo "trim_done_flag = $&done"
    echo "trim_fault_flag = $&fault"
    let level = 2 * high
    set level = "$&level"
  end

  * rough compression from run 1
  if $run eq 1
    let stop = run_start
    let found = 0
    foreach k 1 2 3 4 5 6 7 8 9 10 11
      let stop = stop + $cycles[$k] * $period
      let from = stop - 10 * $period
      meas tran output rms v(rf_out) from=$&from to=$&stop
      let gain = 20 * log10(output) - $levels[$k]
      if $k eq 1
        let small_signal = gain
      end
      if $k gt 1
        if found eq 0
          if gain lt small_signal - 1
            let share = (previous_gain - small_signal + 1) / (previous_gain - gain)
            let crossing = previous_level + share * ($levels[$k] - previous_level)
            set compression = "$&crossing"
            let found = 1
          end
        end
      end
      let previous_gain = gain
      let previous_level = $levels[$k]
    end
    let rough = $compression - 30
    echo "rough_p1db_input_dbm = $&rough"
  end
  let mark = run_start
  set marks = ( $marks $&mark )
end

* RESULTS
let psupply = -(v(vdd) * i(vdd) + v(vdd_pa) * i(vpa) + v(vddd) * i(vddd))
wrdata rf_sweeps.txt v(rf_out) psupply v(source)
echo $marks $start > rf_marks.txt
.endc
.end
