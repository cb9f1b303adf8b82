orrery-tune one decision of the start-up search on either side of 300 kHz
.include "$ROOT/spice/orrery_tune.spice"

.param period={1/3.6meg} start=1u edge=5n

* supplies, reference current, inputs at 1.0 V through 100 ohm, ADC loads
vsup vdd 0 {vdd}
* B sources, which source stepping does not scale (see fixture.spice)
bdsup dvdd 0 v=min(v(vdd), {dvdd})
iiref vdd iref 10u
vinp inps 0 dc 1.0 ac 0.5
vinn inns 0 dc 1.0 ac -0.5
rinp inps inp 100
rinn inns inn 100
cloadp outp 0 2p
cloadn outn 0 2p

* code at the logic's levels through 1 kohm, set by parameter and reset
.param code=32
vbit0 bit0 0 dc {floor(code/1)-2*floor(code/2)}
vbit1 bit1 0 dc {floor(code/2)-2*floor(code/4)}
vbit2 bit2 0 dc {floor(code/4)-2*floor(code/8)}
vbit3 bit3 0 dc {floor(code/8)-2*floor(code/16)}
vbit4 bit4 0 dc {floor(code/16)-2*floor(code/32)}
vbit5 bit5 0 dc {floor(code/32)-2*floor(code/64)}
bc0 c0s 0 v=v(dvdd)*(v(bit0) > 0)
bc1 c1s 0 v=v(dvdd)*(v(bit1) > 0)
bc2 c2s 0 v=v(dvdd)*(v(bit2) > 0)
bc3 c3s 0 v=v(dvdd)*(v(bit3) > 0)
bc4 c4s 0 v=v(dvdd)*(v(bit4) > 0)
bc5 c5s 0 v=v(dvdd)*(v(bit5) > 0)
rc0 c0s c0 1k
rc1 c1s c1 1k
rc2 c2s c2 1k
rc3 c3s c3 1k
rc4 c4s c4 1k
rc5 c5s c5 1k

* One low-tone period of the logic's sequence from its first clock edge: the
* high tone on for slots 0 to 3 and off 6 to 9 of every twelve, the low tone
* high for slots 0 to 23, the first sample at slot 23 and the latch at slot 41.
vten tone_ens 0 pwl(0 0 {start} 0 {start+edge} {dvdd})
vhp tone_hps 0 pulse(0 {dvdd} {start} {edge} {edge} {4*period-edge} {12*period})
vhn tone_hns 0 pulse(0 {dvdd} {start+6*period} {edge} {edge} {4*period-edge} {12*period})
vtl tone_ls 0 pulse(0 {dvdd} {start} {edge} {edge} {24*period-edge} {48*period})
vcen cmp_ens 0 pwl(0 0 {start} 0 {start+edge} {dvdd})
vcs cmp_ss 0 pwl(0 0 {start} 0 {start+edge} {dvdd} {start+23*period} {dvdd} {start+23*period+edge} 0)
vcd cmp_ds 0 pwl(0 0 {start+41*period} 0 {start+41*period+edge} {dvdd})
rten tone_ens tone_en 1k
rhp tone_hps tone_hp 1k
rhn tone_hns tone_hn 1k
rtl tone_ls tone_l 1k
rcen cmp_ens cmp_en 1k
rcs cmp_ss cmp_s 1k
rcd cmp_ds cmp_d 1k
ccmp cmp_out 0 5f

xdut vdd dvdd 0 inp inn outp outn iref c0 c1 c2 c3 c4 c5
+ tone_en tone_hp tone_hn tone_l cmp_en cmp_s cmp_d cmp_out orrery_tune

.nodeset v(xdut.x1p)=1 v(xdut.x1n)=1 v(xdut.x2p)=1 v(xdut.x2n)=1
.nodeset v(xdut.y1p)=1 v(xdut.y1n)=1 v(outp)=1 v(outn)=1
.nodeset v(xdut.ib1)={vdd-1.1} v(xdut.ib2)={vdd-1.1}
.nodeset v(xdut.m0)=2.2 v(xdut.m1)=2.2 v(xdut.m2)=2.2 v(xdut.m3)=2.2
@corner

* KLU took a fifth less time than Sparse on the start-up search's transient with
* the same timepoints, and gave this bench's figures unchanged at tt; every
* operating point here starts from the corner's nodesets
.option klu

.control
set code_by_reset
@search

* eight codes below the nearest the corner is low, eight above it is high, and
* both stay under the 580 kHz where a single edge would read the wrong way
let below = $nearest - 8
let below = (below + abs(below)) / 2
let above = $nearest + 8
let above = 63 - (63 - above + abs(63 - above)) / 2
set below = "$&below"
set above = "$&above"
set right = 0
save cmp_out dvdd
foreach side 0 1
  if $side = 0
    set code = $below
  else
    set code = $above
  end
  alterparam code = $code
  reset
  * At ff_cold the transient has stopped with 'timestep too small' at iref on a
  * falling high-tone edge, at 50 ns and at 10 ns largest steps alike, at points
  * that move with any change to the netlist; a stopped run is rerun once with
  * 20 ns steps, and run.py accepts the stop only where this retry line follows
  tran 10n 13.2u 0 50n
  let last = time[length(time) - 1]
  if last lt 13.1u
    echo "retry: the transient stopped at $&last s; rerun with 20 ns steps"
    tran 10n 13.2u 0 20n
  end
  let half = dvdd[0] / 2
  meas tran decision find v(cmp_out) at=12.9u
  if $side = 0
    let right = $right + (decision lt half)
  else
    let right = $right + (decision gt half)
  end
  set right = "$&right"
  echo "search: code $code decision $&decision V"
end
echo "figure decisions_right = $right"
.endc
.end
