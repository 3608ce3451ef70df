jiaseg startup bench: 100 us ramp of every supply, mid-scale code held

.include $ROOT/spice/jiaseg.spice
.include $ROOT/benches/tester.inc
.param trim_vddd={vddd}

rload rf_out 0 50
rsource rf_in 0 50

* A 1e12 ohm shunt at every node: with the reference held at zero current, floating nodes stopped
* the ramp at ff_cold with a time step too small on the vddd branch, which voided the fault run.
.option rshunt=1e12

.control
save v(xdut.vg) v(xdut.xbias.pbias) v(xdut.vdrv) v(xdut.xbias.degeneration) v(vdd_pa) v(vdd) v(vddd)
+ v(xdut.xbias.start)

* FINAL LEVELS
op
let vdd_final = v(vdd)
let vddd_final = v(vddd)

* RAMP
* Every supply and every static pin rises together over 100 us; the logic sits in mission mode at
* code 128 and reset is released once vddd is up. The tester clock stays low, as in the field: in
* mission mode the code and the comparator clock do not depend on it, and its 640 edges took three
* quarters of the run (88 s against 23 s at ss_hot, settle_us within 0.03 us, hand runs).
alter vpa pwl = [ 0 0 100u $&vdd_final ]
alter vdd pwl = [ 0 0 100u $&vdd_final ]
alter vddd pwl = [ 0 0 100u $&vddd_final ]
foreach k 0 1 2 3 4 5 6 7
  alter rhold$k r = 1e12
  alter rforce$k r = 1k
end
alter vforce7 pwl = [ 0 0 100u $&vddd_final ]
alter vsel1 pwl = [ 0 0 100u $&vddd_final ]
alter vrst pwl = [ 0 0 100u 0 100.1u $&vddd_final ]
alter vtrim pwl = [ 0 0 1 0 ]
alter vclk pulse = [ 0 0 0 1n 1n 1 2 ]
alter itest pwl = [ 0 0 1 0 ]
* Steps of up to 50 ns read the settling time within 25 ns of 10 ns steps (hand runs at tt).
tran 10n 160u 0 50n
* START-UP NODE AFTER SETTLING
* In normal operation xnsense sinks the start-up pull-up in triode, so the start node sits a few
* tens of millivolts above the degeneration node and the kick device is off. A start node that
* settles high would keep the kick on and the reference high while the settling time looks right.
meas tran start_settled avg v(xdut.xbias.start) from=150u to=160u
meas tran degeneration_settled avg v(xdut.xbias.degeneration) from=150u to=160u
let start_over = 1000 * (start_settled - degeneration_settled)
echo "start_v = $&start_settled"
echo "start_over_degeneration_mv = $&start_over"
* the post script counts settling from the moment every supply is past 90% of its final value
wrdata startup.txt v(xdut.vg) v(xdut.xbias.pbias) v(xdut.vdrv) v(xdut.xbias.degeneration)
+ v(vdd_pa) v(vdd) v(vddd)
.endc
.end
