# de_p1db, attempt 3: driver bias 30 uA

What changed: the driver slices idle near 0.5 mA each instead of 1.6 mA, which lowers the standing
current and lets the driver run closer to class B at full drive.

Run: the CI run of the commit named in the README results table (rf bench, every corner,
schematic).

Figure: 19.7% at P1dB of 14.75 dBm at tt (rf bench of commit f13315c, signoff sim, schematic); no CI figure yet.

Analysis so far: at P1dB the driver still has to supply the 2 pi f C V current of a gate bus of
about 2.5 pF with about 0.7 V of swing, 20 to 27 mA, through resistive loads, while the stage
draws about the same. The output of 13 to 14.5 dBm over 2.5 V and some 50 mA in all gives 17 to 22%,
so the row is out of reach in this topology unless the bus capacitance or its swing falls by about
a third, which the stage width needed for the knee at ss_hot does not allow.
