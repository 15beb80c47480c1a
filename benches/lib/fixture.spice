* ==============================================================================
* fixture.spice  converter under test with its bench sources
* ==============================================================================
* The deck defines vrect (rectifier source), iset (load in mA) and ensrc.

Xdut     vin vdd vout vref en 0 huia_top vlogic={vlogic}

* rectifier impedance and controller ammeter
Rrect    vrect vin   1
Vctl     vin   vdd   0

* reference through its source impedance
Vrefsrc  refsrc 0    0.6
Rref     refsrc vref 10k

* enable through a logic output impedance
Ren      ensrc en    1k

* load sink, which falls to zero below 0.3 V, and its capacitance
Bload    vout 0 I = v(iset) * 1m * min(1, max(0, v(vout) / 0.3))
Cload    vout 0 20p
