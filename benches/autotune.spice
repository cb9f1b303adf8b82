orrery-tune start-up search on transistors with the logic co-simulated
.include "$ROOT/spice/orrery_tune.spice"

.param release=2u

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

* The 3.6 MHz clock reaches only the logic, so it is a digital oscillator; an
* analog clock doubled the run time with breakpoints that no analog block uses.
aclock 0 clk clock_source
.model clock_source d_osc cntl_array=[-1 1] freq_array=[3.6meg 3.6meg]

* A step that crossed a falling clock edge and was then rejected took Icarus back
* in time, and the next steps stalled at ff_hot; a breakpoint at every falling
* edge keeps the analog steps from crossing one.
vmark mark 0 pulse(0 1 {0.5/3.6meg} 0.1n 0.1n {1/3.6meg-0.2n} {1/3.6meg})
rmark mark 0 1k

* reset released at 2 us, auto high, d_in at 0
vrst reset 0 pwl(0 0 {release} 0 {release+2n} {dvdd})
vauto auto 0 {dvdd}
vdin d_in 0 0
ccmp cmp_out 0 5f

* The logic runs in Icarus Verilog. Its inputs switch at the cells' thresholds, and
* its outputs reach the pins through 1 kohm with 5 ns edges. With 1 ns edges the
* first step of the tone injector's enable stalled the transient at tt.
ain [reset auto d_in d_in d_in d_in d_in d_in cmp_out]
+ [rst_n auto_d din5 din4 din3 din2 din1 din0 decision] tologic
.model tologic adc_bridge in_low={0.3*dvdd} in_high={0.7*dvdd}
alogic [clk rst_n auto_d din5 din4 din3 din2 din1 din0 decision]
+ [o_c5 o_c4 o_c3 o_c2 o_c1 o_c0 o_tone_en o_tone_hp o_tone_hn o_tone_l o_cmp_en o_cmp_s o_cmp_d o_done] autotune
.model autotune d_cosim simulation="ivlng" sim_args=["autotune.vvp"]
aout [o_c5 o_c4 o_c3 o_c2 o_c1 o_c0 o_tone_en o_tone_hp o_tone_hn o_tone_l o_cmp_en o_cmp_s o_cmp_d o_done]
+ [l_c5 l_c4 l_c3 l_c2 l_c1 l_c0 l_tone_en l_tone_hp l_tone_hn l_tone_l l_cmp_en l_cmp_s l_cmp_d l_done] fromlogic
.model fromlogic dac_bridge out_low=0 out_high={dvdd} t_rise=5n t_fall=5n
cdone l_done 0 5f

* logic outputs into the filter's pins through 1 kohm
rc0 l_c0 c0 1k
rc1 l_c1 c1 1k
rc2 l_c2 c2 1k
rc3 l_c3 c3 1k
rc4 l_c4 c4 1k
rc5 l_c5 c5 1k
rtone_en l_tone_en tone_en 1k
rtone_hp l_tone_hp tone_hp 1k
rtone_hn l_tone_hn tone_hn 1k
rtone_l l_tone_l tone_l 1k
rcmp_en l_cmp_en cmp_en 1k
rcmp_s l_cmp_s cmp_s 1k
rcmp_d l_cmp_d cmp_d 1k

xdut vdd dvdd 0 inp inn outp outn iref c0 c1 c2 c3 c4 c5
+ tone_en tone_hp tone_hn tone_l cmp_en cmp_s cmp_d cmp_out orrery_tune

.nodeset v(xdut.x1p)=1 v(xdut.x1n)=1 v(xdut.x2p)=1 v(xdut.x2n)=1
.nodeset v(xdut.y1p)=1 v(xdut.y1n)=1 v(outp)=1 v(outn)=1
.nodeset v(xdut.ib1)={vdd-1.1} v(xdut.ib2)={vdd-1.1}
.nodeset v(xdut.m0)=2.2 v(xdut.m1)=2.2 v(xdut.m2)=2.2 v(xdut.m3)=2.2

* the corner's nodesets, at code 32
.param code=32
@corner

* KLU took a fifth less time than Sparse on this transient, with the same
* timepoints, and every operating point here starts from the corner's nodesets
.option klu

.control
save outp outn xdut.y1p xdut.y1n l_done l_c0 l_c1 l_c2 l_c3 l_c4 l_c5 vdd dvdd
+ l_tone_hp l_tone_hn l_tone_l l_cmp_s l_cmp_d xdut.thp xdut.thn xdut.tl xdut.cs xdut.cd

* xspice lowers the truncation tolerance to 1 by default, which took four times
* the steps for the same decisions
option xtrtol=7
stop when v(l_done) > 1.0
tran 10n 260u 0 50n

* search time, picked code, swings while searching
let half = dvdd[0] / 2
meas tran done_at when v(l_done)=$&half rise=1
let search_us = (done_at - 2u) * 1e6
let last = length(time) - 1
let picked = 0
let weight = 1
foreach bit l_c0 l_c1 l_c2 l_c3 l_c4 l_c5
  if v($bit)[last] > half
    let picked = picked + weight
  end
  let weight = 2 * weight
end
let lowpass = abs(v(outp) - v(outn))
let bandpass = abs(xdut.y1p - xdut.y1n)
meas tran lowpass_v max lowpass from=2u to=$&done_at
meas tran bandpass_v max bandpass from=2u to=$&done_at
wrdata autotune_edges.txt l_tone_hp xdut.thp l_tone_hn xdut.thn l_tone_l xdut.tl l_cmp_s xdut.cs l_cmp_d xdut.cd vdd dvdd
set search_us = "$&search_us"
set picked = "$&picked"
set lowpass_v = "$&lowpass_v"
set bandpass_v = "$&bandpass_v"
echo "search: logic done at $search_us us on code $picked"

echo "figure search_us = $search_us"
echo "figure code = $picked"
echo "figure lowpass_v = $lowpass_v"
echo "figure bandpass_v = $bandpass_v"
.endc
.end
