* orrery-tune comparison copy on plain single-transistor cells

* The same integrators and wire loads as the filter. The cells' gate is the pin vg,
* so the DAC and its sinks are left out. The bias block's tuning outputs sink
* their currents from copies of the DAC's input diodes, since a sink drain tied
* to vdd leaves the operating point to ngspice's slowest fallback.

.include ../spice/integrators.spice

.subckt orrery_tune_plain vdd vss inp inn outp outn vcm iref vg

xbias vdd vss iref vcm ib1 ib2 iu iped itone icmp bias
* the DAC's iu diode, 16 units of 0.5 um by 10 um
xmdiodeu iu iu vdd vdd sg13_hv_pmos w=8u l=10u ng=1
* the DAC's iped diode, 3 units of 2 um by 10 um
xmdiodeped iped iped vdd vdd sg13_hv_pmos w=6u l=10u ng=1
xcore vdd vss x1p x1n y1p y1n x2p x2n outp outn vcm ib1 ib2 integrators

xcells inp outp inn outn y1p y1p y1n y1n
+ x1n x1p x1p x1n x1n x2n x1p x2p
+ vg vss rarray_plain

cwvg vg vss 30f

.ends
