orrery-tune tuning DAC linearity over all 64 codes
.include fixture_dac.spice

.control
save none
let current = vector(64)
let k = 0
while k < 64
  set code = "$&k"
  alterparam code = $code
  reset
  op
  let current[k] = abs(@n.xdac.xmpm00.nsg13_hv_pmos[ids] + @n.xdac.xmpm01.nsg13_hv_pmos[ids] + @n.xdac.xmpm02.nsg13_hv_pmos[ids] + @n.xdac.xmpm03.nsg13_hv_pmos[ids] + @n.xdac.xmpm04.nsg13_hv_pmos[ids] + @n.xdac.xmpm05.nsg13_hv_pmos[ids])
  let k = k + 1
end

* steps of the current into m0 against the mean step from code 0 to 63
let lsb = (current[63] - current[0]) / 63
let steps = current[1,63] - current[0,62]
let dnl = steps / lsb - 1
let dnl_max_lsb = vecmax(abs(dnl))
let dnl_min_lsb = vecmin(dnl)
let lsb_na = lsb * 1e9
echo "lsb_na = $&lsb_na"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "dnl_min_lsb = $&dnl_min_lsb"
.endc
.end
