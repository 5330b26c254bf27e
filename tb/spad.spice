* SPAD for the benches only, never part of a cell: junction capacitance CJ, breakdown VBD and an avalanche
* switch of RS that closes when TRIG rises and opens once its current falls below IQ. CK is the allowance for
* the K connection from the column's pin, k_load of the towl_bench.spice that towl writes from its configuration.
.subckt towl_spad K A TRIG cj=150f vbd=20 rs=500 iq=50u
CJ K A {cj}
CK K 0 {k_load}

* the switch follows the latch's 1 ps delayed copy, because a current that steps with the latch itself stopped
* the 35 front ends of the photon sweep with "Timestep too small" on the latch once CK was added (run G3)
BAV K A I = v(held) * max(v(K, A) - {vbd}, 0) / {rs}

* latch of the switch: set by the trigger, held by its own delayed copy while the current is above IQ
BON on 0 V = (v(TRIG) > 0.5 || (v(held) > 0.5 && max(v(K, A) - {vbd}, 0) / {rs} > {iq})) ? 1 : 0
RON on held 1k
CON held 0 1f
.ends towl_spad
