orrery-tune model parameters from the tuning path and the capacitors
.include "$ROOT/spice/orrery_tune.spice"

* bias, DAC and array as in the filter, every cell end held at the 1.0 V common
* mode; the OTAs' bias sinks end on a source near their diode voltage
vsup vdd 0 {vdd}
* B sources, which source stepping does not scale (see fixture.spice)
bdsup dvdd 0 v=min(v(vdd), {dvdd})
iiref vdd iref 10u
vci vci 0 1.0
vib1 ib1 0 {vdd-1.1}
vib2 ib2 0 {vdd-1.1}
xbias vdd 0 iref vci ib1 ib2 iu iped itone icmp bias

.param code=32
bc0 c0 0 v=v(dvdd)*{(floor(code/1)-2*floor(code/2))}
bc1 c1 0 v=v(dvdd)*{(floor(code/2)-2*floor(code/4))}
bc2 c2 0 v=v(dvdd)*{(floor(code/4)-2*floor(code/8))}
bc3 c3 0 v=v(dvdd)*{(floor(code/8)-2*floor(code/16))}
bc4 c4 0 v=v(dvdd)*{(floor(code/16)-2*floor(code/32))}
bc5 c5 0 v=v(dvdd)*{(floor(code/32)-2*floor(code/64))}
xshift0 vdd 0 c0 d0 shift_code
xshift1 vdd 0 c1 d1 shift_code
xshift2 vdd 0 c2 d2 shift_code
xshift3 vdd 0 c3 d3 shift_code
xshift4 vdd 0 c4 d4 shift_code
xshift5 vdd 0 c5 d5 shift_code
xdac vdd 0 iu iped d0 d1 d2 d3 d4 d5 dm0 dm1 dm2 dm3 x1p x1n x2p x2n tune_dac
vx1p x1p 0 1.0
vx1n x1n 0 1.0
vx2p x2p 0 1.0
vx2n x2n 0 1.0

* gate-node currents
vm0 dm0 m0 0
vm1 dm1 m1 0
vm2 dm2 m2 0
vm3 dm3 m3 0
cwm0 m0 0 20f
cwm1 m1 0 20f
cwm2 m2 0 20f
cwm3 m3 0 20f

* driven ends move together, as the signal ends do in the filter, and each held
* end reads its cell's current
va0 a0 0 dc 1.0 ac 1
va1 a1 0 dc 1.0 ac 1
va2 a2 0 dc 1.0 ac 1
va3 a3 0 dc 1.0 ac 1
va4 a4 0 dc 1.0 ac 1
va5 a5 0 dc 1.0 ac 1
va6 a6 0 dc 1.0 ac 1
va7 a7 0 dc 1.0 ac 1
vb0 b0 0 1.0
vb1 b1 0 1.0
vb2 b2 0 1.0
vb3 b3 0 1.0
vb4 b4 0 1.0
vb5 b5 0 1.0
vb6 b6 0 1.0
vb7 b7 0 1.0
xcells a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 m0 m1 m2 m3 0 rarray

* one C1 unit
vcap top 0 dc 1.0 ac 1
xcap top 0 cap_cmim w=40.82u l=40.82u

.nodeset v(m0)=2.2 v(m1)=2.2 v(m2)=2.2 v(m3)=2.2
@blocks
* the DC figures come from the first AC run's operating point
.option keepopinfo

.control
save m0 m1 m2 m3 vm0#branch vm1#branch vm2#branch vm3#branch
+ vb0#branch vb1#branch vb2#branch vb3#branch vb4#branch vb5#branch vb6#branch vb7#branch vcap#branch
foreach code 0 4 8 12 16 20 24 28 32 36 40 44 48 52 56 60 63
  alterparam code = $code
  reset

  * damping and second-input cells, whose gate node follows their own ends:
  * conductance at 1 kHz and capacitance end to end at 300 kHz, the last of three points
  ac lin 3 1k 300k
  let b4 = i(vb4)
  let b5 = i(vb5)
  let b6 = i(vb6)
  let b7 = i(vb7)
  let g_q = (real(b4[0]) + real(b5[0]) + real(b6[0]) + real(b7[0])) / 4
  let c_q = (imag(b4[2]) + imag(b5[2]) + imag(b6[2]) + imag(b7[2])) / 4 / (2 * pi * 300e3)
  set g_q = "$&g_q"
  set c_q = "$&c_q"

  * tuning current and control voltage at that run's operating point, where the
  * gate nodes carry two cells' tuning current each
  setplot previous
  let i_cell = (i(vm0) + i(vm1) + i(vm2) + i(vm3)) / 8
  let v_c = (v(m0) + v(m1) + v(m2) + v(m3)) / 4 - 1.0
  set i_cell = "$&i_cell"
  set v_c = "$&v_c"

  * input and feedback cells: in the filter the gate node's share of their
  * current cancels between the two sides, so drive their pairs in opposition
  * and hold their gate nodes still
  alter @va1[acphase] = 180
  alter @va3[acphase] = 180
  alter @va4[acmag] = 0
  alter @va5[acmag] = 0
  alter @va6[acmag] = 0
  alter @va7[acmag] = 0
  ac lin 3 1k 300k
  let b0 = i(vb0)
  let b1 = i(vb1)
  let b2 = i(vb2)
  let b3 = i(vb3)
  let g_in = (real(b0[0]) - real(b1[0]) + real(b2[0]) - real(b3[0])) / 4
  let c_in = (imag(b0[2]) - imag(b1[2]) + imag(b2[2]) - imag(b3[2])) / 4 / (2 * pi * 300e3)
  let ratio = real(b0[0]) / -real(b1[0])
  let capacitor = imag(i(vcap))
  let c_unit = capacitor[2] / (-2 * pi * 300e3) * 1e12
  set ratio = "$&ratio"
  echo "block: code $code i_cell $i_cell v_c $v_c g_q $g_q c_q $c_q g_in $&g_in c_in $&c_in ratio $ratio"
end
echo "figure c_unit_pf = $&c_unit"
.endc
.end
