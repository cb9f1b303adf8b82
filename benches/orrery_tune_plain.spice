* orrery-tune comparison copy on plain single-transistor cells

* The same integrators and wire loads as the filter. The cells' gate is the pin vg,
* so the DAC and its sinks are left out. The bias block's tuning outputs have no
* load here.

.include ../spice/integrators.spice

.subckt orrery_tune_plain vdd vss inp inn outp outn vcm iref vg

xbias vdd vss iref vcm ib1 ib2 iu iped bias
xcore vdd vss x1p x1n y1p y1n x2p x2n outp outn vcm ib1 ib2 integrators

xcells inp outp inn outn y1p y1p y1n y1n
+ x1n x1p x1p x1n x1n x2n x1p x2p
+ vg vss rarray_plain

cwvg vg vss 30f

.ends
