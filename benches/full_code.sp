full_code: pass array current at full code and at code 1 into 1.2 V

* supplies and held outputs
vin vin 0 {vdd}
vfull out_full 0 1.2
vunit out_unit 0 1.2

* gate-line inputs, standing for the dac_bridges
vhigh gn_high 0 pwl(0 0 5n 0 5.1n {vdd} 45n {vdd} 45.1n 0)
vlow gn_low 0 0
rfull0 gn_high gn_full0 100
rfull1 gn_high gn_full1 100
rfull2 gn_high gn_full2 100
rfull3 gn_high gn_full3 100
rfull4 gn_high gn_full4 100
rfull5 gn_high gn_full5 100
rfull6 gn_high gn_full6 100
rfull7 gn_high gn_full7 100
rfull8 gn_high gn_full8 100
rfull9 gn_high gn_full9 100
rfull10 gn_high gn_full10 100
rfull11 gn_high gn_full11 100
rfull12 gn_high gn_full12 100
rfull13 gn_high gn_full13 100
rfull14 gn_high gn_full14 100
rfull15 gn_high gn_full15 100
rfull16 gn_high gn_full16 100
rfull17 gn_high gn_full17 100
rfull18 gn_high gn_full18 100
rfull19 gn_high gn_full19 100
rfull20 gn_high gn_full20 100
rfull21 gn_high gn_full21 100
rfull22 gn_high gn_full22 100
rfull23 gn_high gn_full23 100
rfull24 gn_high gn_full24 100
rfull25 gn_high gn_full25 100
rfull26 gn_high gn_full26 100
rfull27 gn_high gn_full27 100
rfull28 gn_high gn_full28 100
rfull29 gn_high gn_full29 100
rfull30 gn_high gn_full30 100
rfull31 gn_high gn_full31 100
rfull32 gn_high gn_full32 100
rfull33 gn_high gn_full33 100
rfull34 gn_high gn_full34 100
rfull35 gn_high gn_full35 100
rfull36 gn_high gn_full36 100
runit0 gn_high gn_unit0 100
runit1 gn_low gn_unit1 100
runit2 gn_low gn_unit2 100
runit3 gn_low gn_unit3 100
runit4 gn_low gn_unit4 100
runit5 gn_low gn_unit5 100
runit6 gn_low gn_unit6 100
runit7 gn_low gn_unit7 100
runit8 gn_low gn_unit8 100
runit9 gn_low gn_unit9 100
runit10 gn_low gn_unit10 100
runit11 gn_low gn_unit11 100
runit12 gn_low gn_unit12 100
runit13 gn_low gn_unit13 100
runit14 gn_low gn_unit14 100
runit15 gn_low gn_unit15 100
runit16 gn_low gn_unit16 100
runit17 gn_low gn_unit17 100
runit18 gn_low gn_unit18 100
runit19 gn_low gn_unit19 100
runit20 gn_low gn_unit20 100
runit21 gn_low gn_unit21 100
runit22 gn_low gn_unit22 100
runit23 gn_low gn_unit23 100
runit24 gn_low gn_unit24 100
runit25 gn_low gn_unit25 100
runit26 gn_low gn_unit26 100
runit27 gn_low gn_unit27 100
runit28 gn_low gn_unit28 100
runit29 gn_low gn_unit29 100
runit30 gn_low gn_unit30 100
runit31 gn_low gn_unit31 100
runit32 gn_low gn_unit32 100
runit33 gn_low gn_unit33 100
runit34 gn_low gn_unit34 100
runit35 gn_low gn_unit35 100
runit36 gn_low gn_unit36 100

* code 2047
xdriver_full vin 0
+ gn_full0 gn_full1 gn_full2 gn_full3 gn_full4 gn_full5 gn_full6 gn_full7 gn_full8 gn_full9
+ gn_full10 gn_full11 gn_full12 gn_full13 gn_full14 gn_full15 gn_full16 gn_full17 gn_full18 gn_full19
+ gn_full20 gn_full21 gn_full22 gn_full23 gn_full24 gn_full25 gn_full26 gn_full27 gn_full28 gn_full29
+ gn_full30 gn_full31 gn_full32 gn_full33 gn_full34 gn_full35 gn_full36
+ g_full0 g_full1 g_full2 g_full3 g_full4 g_full5 g_full6 g_full7 g_full8 g_full9
+ g_full10 g_full11 g_full12 g_full13 g_full14 g_full15 g_full16 g_full17 g_full18 g_full19
+ g_full20 g_full21 g_full22 g_full23 g_full24 g_full25 g_full26 g_full27 g_full28 g_full29
+ g_full30 g_full31 g_full32 g_full33 g_full34 g_full35 g_full36
+ pass_driver
xarray_full vin out_full
+ g_full0 g_full1 g_full2 g_full3 g_full4 g_full5 g_full6 g_full7 g_full8 g_full9
+ g_full10 g_full11 g_full12 g_full13 g_full14 g_full15 g_full16 g_full17 g_full18 g_full19
+ g_full20 g_full21 g_full22 g_full23 g_full24 g_full25 g_full26 g_full27 g_full28 g_full29
+ g_full30 g_full31 g_full32 g_full33 g_full34 g_full35 g_full36
+ pass_array

* estimated gate-line wire, about 300 um of met1 each
cwire0 g_full0 0 30f
cwire1 g_full1 0 30f
cwire2 g_full2 0 30f
cwire3 g_full3 0 30f
cwire4 g_full4 0 30f
cwire5 g_full5 0 30f
cwire6 g_full6 0 30f
cwire7 g_full7 0 30f
cwire8 g_full8 0 30f
cwire9 g_full9 0 30f
cwire10 g_full10 0 30f
cwire11 g_full11 0 30f
cwire12 g_full12 0 30f
cwire13 g_full13 0 30f
cwire14 g_full14 0 30f
cwire15 g_full15 0 30f
cwire16 g_full16 0 30f
cwire17 g_full17 0 30f
cwire18 g_full18 0 30f
cwire19 g_full19 0 30f
cwire20 g_full20 0 30f
cwire21 g_full21 0 30f
cwire22 g_full22 0 30f
cwire23 g_full23 0 30f
cwire24 g_full24 0 30f
cwire25 g_full25 0 30f
cwire26 g_full26 0 30f
cwire27 g_full27 0 30f
cwire28 g_full28 0 30f
cwire29 g_full29 0 30f
cwire30 g_full30 0 30f
cwire31 g_full31 0 30f
cwire32 g_full32 0 30f
cwire33 g_full33 0 30f
cwire34 g_full34 0 30f
cwire35 g_full35 0 30f
cwire36 g_full36 0 30f

* code 1
xdriver_unit vin 0
+ gn_unit0 gn_unit1 gn_unit2 gn_unit3 gn_unit4 gn_unit5 gn_unit6 gn_unit7 gn_unit8 gn_unit9
+ gn_unit10 gn_unit11 gn_unit12 gn_unit13 gn_unit14 gn_unit15 gn_unit16 gn_unit17 gn_unit18 gn_unit19
+ gn_unit20 gn_unit21 gn_unit22 gn_unit23 gn_unit24 gn_unit25 gn_unit26 gn_unit27 gn_unit28 gn_unit29
+ gn_unit30 gn_unit31 gn_unit32 gn_unit33 gn_unit34 gn_unit35 gn_unit36
+ g_unit0 g_unit1 g_unit2 g_unit3 g_unit4 g_unit5 g_unit6 g_unit7 g_unit8 g_unit9
+ g_unit10 g_unit11 g_unit12 g_unit13 g_unit14 g_unit15 g_unit16 g_unit17 g_unit18 g_unit19
+ g_unit20 g_unit21 g_unit22 g_unit23 g_unit24 g_unit25 g_unit26 g_unit27 g_unit28 g_unit29
+ g_unit30 g_unit31 g_unit32 g_unit33 g_unit34 g_unit35 g_unit36
+ pass_driver
xarray_unit vin out_unit
+ g_unit0 g_unit1 g_unit2 g_unit3 g_unit4 g_unit5 g_unit6 g_unit7 g_unit8 g_unit9
+ g_unit10 g_unit11 g_unit12 g_unit13 g_unit14 g_unit15 g_unit16 g_unit17 g_unit18 g_unit19
+ g_unit20 g_unit21 g_unit22 g_unit23 g_unit24 g_unit25 g_unit26 g_unit27 g_unit28 g_unit29
+ g_unit30 g_unit31 g_unit32 g_unit33 g_unit34 g_unit35 g_unit36
+ pass_array

.save i(vfull) i(vunit) v(g_full36)
.tran 10p 80n

* on current after the gate lines settle, off current after release
.meas tran full_on avg i(vfull) from=30n to=40n
.meas tran unit_on avg i(vunit) from=30n to=40n
.meas tran full_off avg i(vfull) from=70n to=80n
.meas tran segment_fall trig v(g_full36) val={0.9*vdd} fall=1 targ v(g_full36) val={0.1*vdd} fall=1
.meas tran segment_rise trig v(g_full36) val={0.1*vdd} rise=1 targ v(g_full36) val={0.9*vdd} rise=1
.meas tran iout_ma param='full_on*1e3'
.meas tran iunit_ua param='unit_on*1e6'
.meas tran ileak_na param='full_off*1e9'
.meas tran segment_fall_ns param='segment_fall*1e9'
.meas tran segment_rise_ns param='segment_rise*1e9'

.end
