orrery-tune supply power at full tuning current
.include fixture.spice
.include ../spice/orrery_tune.spice
.param code=63
* the row is taken at tt alone, so the operating point starts from its nodesets
.include nodesets/tt.spice
vinp inps 0 dc 1.0
vinn inns 0 dc 1.0
.save vdd i(vsup)
.tran 50n 20u
.meas tran supply_current avg i(vsup) from=10u to=20u
.meas tran power_mw param='-supply_current*vdd*1000'
.end
