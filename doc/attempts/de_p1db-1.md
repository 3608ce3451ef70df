# de_p1db, attempt 1: driver slices at 1.6 mA, 96 um

What changed: nothing; this is the first cut. Four driver slices of 96 um at 1.6 mA idle each, rppd
loads of 160 ohm, 10 pF coupling to a gate bus of about 2.5 pF, four segments of 240 um.

Run: hand transient of the driver, power stage and match only, with ideal V_G of 0.87 V and driver
bias of 0.86 V, tt, schematic, stepped drive of 20 ns steps (runs/rf/tr.sp with its sweep generator,
not part of the project's benches).

Figure: 17.1% drain efficiency at 13.5 dBm output, with the driver drawing 24.8 mA and the stage
27.7 mA. The driver current is the 2 pi f C V floor of a resistive pull-up charging the gate bus,
as the design review predicted.
