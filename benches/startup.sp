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

* FINAL LEVELS
op
let vdd_final = v(vdd)
let vddd_final = v(vddd)

* RAMP
* Every supply and every static pin rises together over 100 us; the logic sits in mission mode at
* code 128 and reset is released once vddd is up.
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
alter itest pwl = [ 0 0 1 0 ]
tran 10n 160u 0 10n
* the post script counts settling from the moment every supply is past 90% of its final value
wrdata startup.txt v(xdut.vg) v(xdut.xbias.pbias) v(xdut.vdrv) v(xdut.xbias.degeneration)
+ v(vdd_pa) v(vdd) v(vddd)
.endc
.end
