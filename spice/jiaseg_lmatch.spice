.subckt jiaseg_lmatch drain rf_out vdd_pa vss

* SHUNT COIL
* Lumped coil off the drawn core, with the series loss that gives Q = 10 at 2.45 GHz.
lcoil vdd_pa coil 4.7n                       ; resonates about 0.9 pF at the drain
rcoil coil drain 7.2                         ; coil loss, 2 pi f L / 10

* DC BLOCK
xcs drain rf_out cap_cmim w=100u l=100u      ; 15 pF, 4 ohm of reactance in series with the load

* PAD
xrbleed rf_out vss vss rppd w=0.5u l=3.8u    ; 2 kohm, holds the pad at 0 V and bounds S22 at 0.1 GHz, where mu peaks at 1/|S22|; costs 0.1 dB

* SUPPLY DECOUPLING
xcdec vdd_pa vss cap_cmim w=150u l=150u      ; 34 pF at the coil's supply end

.ends jiaseg_lmatch
