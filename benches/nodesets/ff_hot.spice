* ff_hot: nodesets fitted on the code bits, typed by tools/nodesets.py
.param nodeset_bit0={floor(code/1)-2*floor(code/2)}
.param nodeset_bit1={floor(code/2)-2*floor(code/4)}
.param nodeset_bit2={floor(code/4)-2*floor(code/8)}
.param nodeset_bit3={floor(code/8)-2*floor(code/16)}
.param nodeset_bit4={floor(code/16)-2*floor(code/32)}
.param nodeset_bit5={floor(code/32)-2*floor(code/64)}
.nodeset v(inn)=1.00016
.nodeset v(inp)=1.00016
.nodeset v(iref)=1.36339
.nodeset v(outn)=0.996136
.nodeset v(outp)=0.996123
.nodeset v(xdut.cd)=6.30982e-07
.nodeset v(xdut.cd_b)=3.6
.nodeset v(xdut.cen)=6.30982e-07
.nodeset v(xdut.cen_b)=3.6
.nodeset v(xdut.cmp)=5.05272e-07
.nodeset v(xdut.cmp_b)=3.6
.nodeset v(xdut.cs)=6.30982e-07
.nodeset v(xdut.cs_b)=3.6
.nodeset v(xdut.d0)={6.33386e-07+3.6*nodeset_bit0}
.nodeset v(xdut.d1)={6.33386e-07+3.6*nodeset_bit1}
.nodeset v(xdut.d2)={6.33386e-07+3.6*nodeset_bit2}
.nodeset v(xdut.d3)={6.33386e-07+3.6*nodeset_bit3}
.nodeset v(xdut.d4)={6.33386e-07+3.6*nodeset_bit4}
.nodeset v(xdut.d5)={6.33386e-07+3.6*nodeset_bit5}
.nodeset v(xdut.ib1)=2.63427
.nodeset v(xdut.ib2)=2.63427
.nodeset v(xdut.icmp)=1.10435e-05
.nodeset v(xdut.iped)=2.59084
.nodeset v(xdut.itone)=4.33161e-06
.nodeset v(xdut.iu)=2.87362
.nodeset v(xdut.m0)={1.90586+0.00935297*nodeset_bit0+0.0187308*nodeset_bit1+0.0374874*nodeset_bit2+0.075003*nodeset_bit3+0.150035*nodeset_bit4+0.300071*nodeset_bit5}
.nodeset v(xdut.m1)={1.90587+0.00935341*nodeset_bit0+0.0187311*nodeset_bit1+0.0374874*nodeset_bit2+0.0750026*nodeset_bit3+0.150034*nodeset_bit4+0.300069*nodeset_bit5}
.nodeset v(xdut.m2)={1.90455+0.00935468*nodeset_bit0+0.0187323*nodeset_bit1+0.0374887*nodeset_bit2+0.0750041*nodeset_bit3+0.150037*nodeset_bit4+0.300075*nodeset_bit5}
.nodeset v(xdut.m3)={1.90455+0.00935468*nodeset_bit0+0.0187323*nodeset_bit1+0.0374887*nodeset_bit2+0.0750041*nodeset_bit3+0.150037*nodeset_bit4+0.300075*nodeset_bit5}
.nodeset v(xdut.ten)=6.30982e-07
.nodeset v(xdut.ten_b)=3.6
.nodeset v(xdut.thn)=6.30982e-07
.nodeset v(xdut.thn_b)=3.6
.nodeset v(xdut.thp)=6.30982e-07
.nodeset v(xdut.thp_b)=3.6
.nodeset v(xdut.tl)=6.30982e-07
.nodeset v(xdut.tl_b)=3.6
.nodeset v(xdut.vci)=1.00014
.nodeset v(xdut.x1n)={0.998178-0.00021823*nodeset_bit4-0.000356219*nodeset_bit5}
.nodeset v(xdut.x1p)={0.998178-0.00021823*nodeset_bit4-0.000356219*nodeset_bit5}
.nodeset v(xdut.x2n)={0.996892+0.00010085*nodeset_bit0-0.000225245*nodeset_bit4-0.000366641*nodeset_bit5}
.nodeset v(xdut.x2p)={0.996892+0.000100849*nodeset_bit0-0.000225244*nodeset_bit4-0.00036664*nodeset_bit5}
.nodeset v(xdut.xbias.bn1)=0.344988
.nodeset v(xdut.xbias.bn2)=0.229992
.nodeset v(xdut.xbias.bn3)=0.114996
.nodeset v(xdut.xbias.bn_s)=0.459984
.nodeset v(xdut.xbias.cm)=1.00002
.nodeset v(xdut.xbias.ib1_m)=0.227073
.nodeset v(xdut.xbias.ib1_s)=0.454146
.nodeset v(xdut.xbias.ib2_m)=0.227073
.nodeset v(xdut.xbias.ib2_s)=0.454146
.nodeset v(xdut.xbias.icmp_m)=5.04106e-06
.nodeset v(xdut.xbias.icmp_s)=1.00821e-05
.nodeset v(xdut.xbias.itone_m)=1.97726e-06
.nodeset v(xdut.xbias.itone_s)=3.95453e-06
.nodeset v(xdut.xbias.n1_s)=0.413356
.nodeset v(xdut.xbias.n1s1)=0.206678
.nodeset v(xdut.xbias.n2_s)=0.41543
.nodeset v(xdut.xbias.n2s1)=0.207715
.nodeset v(xdut.xbias.p2_s)=3.18663
.nodeset v(xdut.xbias.p2s1)=3.39332
.nodeset v(xdut.xbias.p_copy)=1.1838
.nodeset v(xdut.xbias.p_d1)=2.91754
.nodeset v(xdut.xbias.p_gate)=2.43568
.nodeset v(xdut.xbias.p_s)=3.18679
.nodeset v(xdut.xbias.p_tail)=1.09405
.nodeset v(xdut.xbias.p_top)=1.82641
.nodeset v(xdut.xbias.pb)=2.83192
.nodeset v(xdut.xbias.ps1)=3.3934
.nodeset v(xdut.xbias.pt1)=0.460308
.nodeset v(xdut.xbias.pt2)=0.394549
.nodeset v(xdut.xbias.pt3)=0.328791
.nodeset v(xdut.xbias.pt4)=0.263033
.nodeset v(xdut.xbias.pt5)=0.197274
.nodeset v(xdut.xbias.pt6)=0.131516
.nodeset v(xdut.xbias.pt7)=0.0657581
.nodeset v(xdut.xbias.pt_s)=0.526067
.nodeset v(xdut.xbias.ref_m)=0.226165
.nodeset v(xdut.xbias.ref_s)=0.452331
.nodeset v(xdut.xbias.rep_g)=1.82818
.nodeset v(xdut.xbias.rep_m)=1.04788
.nodeset v(xdut.xbias.rq1)=1.61981
.nodeset v(xdut.xbias.rq2)=1.41321
.nodeset v(xdut.xbias.rq3)=1.20662
.nodeset v(xdut.xbias.ru1)=0.375553
.nodeset v(xdut.xbias.ru2)=0.300442
.nodeset v(xdut.xbias.ru3)=0.225332
.nodeset v(xdut.xbias.ru4)=0.150221
.nodeset v(xdut.xbias.ru5)=0.0751105
.nodeset v(xdut.xbias.s_d1)=0.512354
.nodeset v(xdut.xbias.s_gate)=0.542117
.nodeset v(xdut.xbias.s_tail)=1.52136
.nodeset v(xdut.xbias.u_d1)=0.511674
.nodeset v(xdut.xbias.u_fb)=0.450664
.nodeset v(xdut.xbias.u_gate)=1.01811
.nodeset v(xdut.xbias.u_tail)=1.69726
.nodeset v(xdut.xbias.xcp.1)=3.6
.nodeset v(xdut.xbias.xcs.1)=0.542117
.nodeset v(xdut.xbias.xcu.1)=1.01811
.nodeset v(xdut.xbias.xrbn1.dt)=0
.nodeset v(xdut.xbias.xrbn2.dt)=0
.nodeset v(xdut.xbias.xrbn3.dt)=0
.nodeset v(xdut.xbias.xrbn4.dt)=0
.nodeset v(xdut.xbias.xrib1a.dt)=0
.nodeset v(xdut.xbias.xrib1b.dt)=0
.nodeset v(xdut.xbias.xrib2a.dt)=0
.nodeset v(xdut.xbias.xrib2b.dt)=0
.nodeset v(xdut.xbias.xricmpa.dt)=0
.nodeset v(xdut.xbias.xricmpb.dt)=0
.nodeset v(xdut.xbias.xritonea.dt)=0
.nodeset v(xdut.xbias.xritoneb.dt)=0
.nodeset v(xdut.xbias.xrn1s1.dt)=0
.nodeset v(xdut.xbias.xrn1s2.dt)=0
.nodeset v(xdut.xbias.xrn2s1.dt)=0
.nodeset v(xdut.xbias.xrn2s2.dt)=0
.nodeset v(xdut.xbias.xrp1.dt)=0
.nodeset v(xdut.xbias.xrp2.dt)=0
.nodeset v(xdut.xbias.xrp2s1.dt)=0
.nodeset v(xdut.xbias.xrp2s2.dt)=0
.nodeset v(xdut.xbias.xrps1.dt)=0
.nodeset v(xdut.xbias.xrps2.dt)=0
.nodeset v(xdut.xbias.xrpt1.dt)=0
.nodeset v(xdut.xbias.xrpt2.dt)=0
.nodeset v(xdut.xbias.xrpt3.dt)=0
.nodeset v(xdut.xbias.xrpt4.dt)=0
.nodeset v(xdut.xbias.xrpt5.dt)=0
.nodeset v(xdut.xbias.xrpt6.dt)=0
.nodeset v(xdut.xbias.xrpt7.dt)=0
.nodeset v(xdut.xbias.xrpt8.dt)=0
.nodeset v(xdut.xbias.xrrq1.dt)=0
.nodeset v(xdut.xbias.xrrq2.dt)=0
.nodeset v(xdut.xbias.xrrq3.dt)=0
.nodeset v(xdut.xbias.xrrq4.dt)=0
.nodeset v(xdut.xbias.xrru1.dt)=0
.nodeset v(xdut.xbias.xrru2.dt)=0
.nodeset v(xdut.xbias.xrru3.dt)=0
.nodeset v(xdut.xbias.xrru4.dt)=0
.nodeset v(xdut.xbias.xrru5.dt)=0
.nodeset v(xdut.xbias.xrru6.dt)=0
.nodeset v(xdut.xcompar.bias)=3.6
.nodeset v(xdut.xcompar.common)=3.6
.nodeset v(xdut.xcompar.common_b)=1.2403e-06
.nodeset v(xdut.xcompar.delayed)=6.19026e-07
.nodeset v(xdut.xcompar.early)=3.6
.nodeset v(xdut.xcompar.g1n)=0.0609981
.nodeset v(xdut.xcompar.g1p)=0.0609981
.nodeset v(xdut.xcompar.g2n)=0.0609981
.nodeset v(xdut.xcompar.g2p)=0.0609981
.nodeset v(xdut.xcompar.g3n)=0.0609981
.nodeset v(xdut.xcompar.g3p)=0.0609981
.nodeset v(xdut.xcompar.idle)=3.6
.nodeset v(xdut.xcompar.latchn)=5.53858e-08
.nodeset v(xdut.xcompar.latchp)=5.53858e-08
.nodeset v(xdut.xcompar.ltail)=0.0918998
.nodeset v(xdut.xcompar.net1)=3.6
.nodeset v(xdut.xcompar.net2)=3.56904
.nodeset v(xdut.xcompar.net3)=3.6
.nodeset v(xdut.xcompar.net4)=2.99072
.nodeset v(xdut.xcompar.net5)=6.20152e-07
.nodeset v(xdut.xcompar.net6)=0.0554005
.nodeset v(xdut.xcompar.o1n)=2.27656e-05
.nodeset v(xdut.xcompar.o1p)=2.27656e-05
.nodeset v(xdut.xcompar.o2n)=2.23037e-05
.nodeset v(xdut.xcompar.o2p)=2.23037e-05
.nodeset v(xdut.xcompar.q)=2.62504e-07
.nodeset v(xdut.xcompar.q_b)=3.6
.nodeset v(xdut.xcompar.reset)=3.6
.nodeset v(xdut.xcompar.strobe)=6.19026e-07
.nodeset v(xdut.xcompar.tail1)=0.0118952
.nodeset v(xdut.xcompar.tail2)=0.0397023
.nodeset v(xdut.xcompar.timer)=1.30263e-07
.nodeset v(xdut.xcompar.trackn)=3.39805
.nodeset v(xdut.xcompar.trackp)=3.39805
.nodeset v(xdut.xcompar.vref)=0.0609981
.nodeset v(xdut.xcompar.xcc2n.1)=0.0609981
.nodeset v(xdut.xcompar.xcc2p.1)=0.0609981
.nodeset v(xdut.xcompar.xcc3n.1)=0.0609981
.nodeset v(xdut.xcompar.xcc3p.1)=0.0609981
.nodeset v(xdut.xcompar.xcdelay.1)=6.19026e-07
.nodeset v(xdut.xcompar.xcref.1)=0.0609981
.nodeset v(xdut.xcompar.xcsn.1)=0.0609981
.nodeset v(xdut.xcompar.xcsp.1)=0.0609981
.nodeset v(xdut.xcompar.xctimer.1)=1.30263e-07
.nodeset v(xdut.xcompar.xn)=5.2304e-07
.nodeset v(xdut.xcompar.xp)=5.2304e-07
.nodeset v(xdut.xcompar.xr1n.dt)=0
.nodeset v(xdut.xcompar.xr1p.dt)=0
.nodeset v(xdut.xcompar.xr2n.dt)=0
.nodeset v(xdut.xcompar.xr2p.dt)=0
.nodeset v(xdut.xcompar.xrdelay.dt)=0
.nodeset v(xdut.xcompar.zero)=3.6
.nodeset v(xdut.xcore.xc1n1.1)={0.998178-0.00021823*nodeset_bit4-0.000356219*nodeset_bit5}
.nodeset v(xdut.xcore.xc1n2.1)={0.998178-0.00021823*nodeset_bit4-0.000356219*nodeset_bit5}
.nodeset v(xdut.xcore.xc1n3.1)={0.998178-0.00021823*nodeset_bit4-0.000356219*nodeset_bit5}
.nodeset v(xdut.xcore.xc1n4.1)={0.998178-0.00021823*nodeset_bit4-0.000356219*nodeset_bit5}
.nodeset v(xdut.xcore.xc1p1.1)={0.998178-0.00021823*nodeset_bit4-0.000356219*nodeset_bit5}
.nodeset v(xdut.xcore.xc1p2.1)={0.998178-0.00021823*nodeset_bit4-0.000356219*nodeset_bit5}
.nodeset v(xdut.xcore.xc1p3.1)={0.998178-0.00021823*nodeset_bit4-0.000356219*nodeset_bit5}
.nodeset v(xdut.xcore.xc1p4.1)={0.998178-0.00021823*nodeset_bit4-0.000356219*nodeset_bit5}
.nodeset v(xdut.xcore.xc2n1.1)={0.996892+0.000100849*nodeset_bit0-0.000225244*nodeset_bit4-0.00036664*nodeset_bit5}
.nodeset v(xdut.xcore.xc2n2.1)={0.996892+0.000100849*nodeset_bit0-0.000225244*nodeset_bit4-0.00036664*nodeset_bit5}
.nodeset v(xdut.xcore.xc2n3.1)={0.996892+0.000100849*nodeset_bit0-0.000225244*nodeset_bit4-0.00036664*nodeset_bit5}
.nodeset v(xdut.xcore.xc2n4.1)={0.996892+0.000100849*nodeset_bit0-0.000225244*nodeset_bit4-0.00036664*nodeset_bit5}
.nodeset v(xdut.xcore.xc2n5.1)={0.996892+0.000100849*nodeset_bit0-0.000225244*nodeset_bit4-0.00036664*nodeset_bit5}
.nodeset v(xdut.xcore.xc2n6.1)={0.996892+0.000100849*nodeset_bit0-0.000225244*nodeset_bit4-0.00036664*nodeset_bit5}
.nodeset v(xdut.xcore.xc2n7.1)={0.996892+0.000100849*nodeset_bit0-0.000225244*nodeset_bit4-0.00036664*nodeset_bit5}
.nodeset v(xdut.xcore.xc2n8.1)={0.996892+0.000100849*nodeset_bit0-0.000225244*nodeset_bit4-0.00036664*nodeset_bit5}
.nodeset v(xdut.xcore.xc2p1.1)={0.996892+0.00010085*nodeset_bit0-0.000225245*nodeset_bit4-0.000366641*nodeset_bit5}
.nodeset v(xdut.xcore.xc2p2.1)={0.996892+0.00010085*nodeset_bit0-0.000225245*nodeset_bit4-0.000366641*nodeset_bit5}
.nodeset v(xdut.xcore.xc2p3.1)={0.996892+0.00010085*nodeset_bit0-0.000225245*nodeset_bit4-0.000366641*nodeset_bit5}
.nodeset v(xdut.xcore.xc2p4.1)={0.996892+0.00010085*nodeset_bit0-0.000225245*nodeset_bit4-0.000366641*nodeset_bit5}
.nodeset v(xdut.xcore.xc2p5.1)={0.996892+0.00010085*nodeset_bit0-0.000225245*nodeset_bit4-0.000366641*nodeset_bit5}
.nodeset v(xdut.xcore.xc2p6.1)={0.996892+0.00010085*nodeset_bit0-0.000225245*nodeset_bit4-0.000366641*nodeset_bit5}
.nodeset v(xdut.xcore.xc2p7.1)={0.996892+0.00010085*nodeset_bit0-0.000225245*nodeset_bit4-0.000366641*nodeset_bit5}
.nodeset v(xdut.xcore.xc2p8.1)={0.996892+0.00010085*nodeset_bit0-0.000225245*nodeset_bit4-0.000366641*nodeset_bit5}
.nodeset v(xdut.xcore.xota1.cm)=0.996137
.nodeset v(xdut.xcore.xota1.cmfb)=1.22342
.nodeset v(xdut.xcore.xota1.cref)=1.21392
.nodeset v(xdut.xcore.xota1.ctail)=1.74292
.nodeset v(xdut.xcore.xota1.d1n)={0.649131+0.000168375*nodeset_bit3+0.000337165*nodeset_bit4+0.000674595*nodeset_bit5}
.nodeset v(xdut.xcore.xota1.d1p)={0.649131+0.000168375*nodeset_bit3+0.000337165*nodeset_bit4+0.000674595*nodeset_bit5}
.nodeset v(xdut.xcore.xota1.sn1)=0.996157
.nodeset v(xdut.xcore.xota1.sn10)=0.99614
.nodeset v(xdut.xcore.xota1.sn11)=0.996139
.nodeset v(xdut.xcore.xota1.sn12)=0.996138
.nodeset v(xdut.xcore.xota1.sn13)=0.996137
.nodeset v(xdut.xcore.xota1.sn14)=0.996137
.nodeset v(xdut.xcore.xota1.sn15)=0.996137
.nodeset v(xdut.xcore.xota1.sn2)=0.996155
.nodeset v(xdut.xcore.xota1.sn3)=0.996152
.nodeset v(xdut.xcore.xota1.sn4)=0.99615
.nodeset v(xdut.xcore.xota1.sn5)=0.996148
.nodeset v(xdut.xcore.xota1.sn6)=0.996146
.nodeset v(xdut.xcore.xota1.sn7)=0.996144
.nodeset v(xdut.xcore.xota1.sn8)=0.996143
.nodeset v(xdut.xcore.xota1.sn9)=0.996141
.nodeset v(xdut.xcore.xota1.sp1)=0.996157
.nodeset v(xdut.xcore.xota1.sp10)=0.99614
.nodeset v(xdut.xcore.xota1.sp11)=0.996139
.nodeset v(xdut.xcore.xota1.sp12)=0.996138
.nodeset v(xdut.xcore.xota1.sp13)=0.996137
.nodeset v(xdut.xcore.xota1.sp14)=0.996137
.nodeset v(xdut.xcore.xota1.sp15)=0.996137
.nodeset v(xdut.xcore.xota1.sp2)=0.996155
.nodeset v(xdut.xcore.xota1.sp3)=0.996152
.nodeset v(xdut.xcore.xota1.sp4)=0.99615
.nodeset v(xdut.xcore.xota1.sp5)=0.996148
.nodeset v(xdut.xcore.xota1.sp6)=0.996146
.nodeset v(xdut.xcore.xota1.sp7)=0.996144
.nodeset v(xdut.xcore.xota1.sp8)=0.996143
.nodeset v(xdut.xcore.xota1.sp9)=0.996141
.nodeset v(xdut.xcore.xota1.tail)={1.58565-0.000217746*nodeset_bit4-0.000355335*nodeset_bit5}
.nodeset v(xdut.xcore.xota1.xccn.1)={0.649131+0.000168375*nodeset_bit3+0.000337165*nodeset_bit4+0.000674595*nodeset_bit5}
.nodeset v(xdut.xcore.xota1.xccp.1)={0.649131+0.000168375*nodeset_bit3+0.000337165*nodeset_bit4+0.000674595*nodeset_bit5}
.nodeset v(xdut.xcore.xota1.xcsn.1)=0.99616
.nodeset v(xdut.xcore.xota1.xcsp.1)=0.99616
.nodeset v(xdut.xcore.xota1.xrs10n.dt)=0
.nodeset v(xdut.xcore.xota1.xrs10p.dt)=0
.nodeset v(xdut.xcore.xota1.xrs11n.dt)=0
.nodeset v(xdut.xcore.xota1.xrs11p.dt)=0
.nodeset v(xdut.xcore.xota1.xrs12n.dt)=0
.nodeset v(xdut.xcore.xota1.xrs12p.dt)=0
.nodeset v(xdut.xcore.xota1.xrs13n.dt)=0
.nodeset v(xdut.xcore.xota1.xrs13p.dt)=0
.nodeset v(xdut.xcore.xota1.xrs14n.dt)=0
.nodeset v(xdut.xcore.xota1.xrs14p.dt)=0
.nodeset v(xdut.xcore.xota1.xrs15n.dt)=0
.nodeset v(xdut.xcore.xota1.xrs15p.dt)=0
.nodeset v(xdut.xcore.xota1.xrs16n.dt)=0
.nodeset v(xdut.xcore.xota1.xrs16p.dt)=0
.nodeset v(xdut.xcore.xota1.xrs1n.dt)=0
.nodeset v(xdut.xcore.xota1.xrs1p.dt)=0
.nodeset v(xdut.xcore.xota1.xrs2n.dt)=0
.nodeset v(xdut.xcore.xota1.xrs2p.dt)=0
.nodeset v(xdut.xcore.xota1.xrs3n.dt)=0
.nodeset v(xdut.xcore.xota1.xrs3p.dt)=0
.nodeset v(xdut.xcore.xota1.xrs4n.dt)=0
.nodeset v(xdut.xcore.xota1.xrs4p.dt)=0
.nodeset v(xdut.xcore.xota1.xrs5n.dt)=0
.nodeset v(xdut.xcore.xota1.xrs5p.dt)=0
.nodeset v(xdut.xcore.xota1.xrs6n.dt)=0
.nodeset v(xdut.xcore.xota1.xrs6p.dt)=0
.nodeset v(xdut.xcore.xota1.xrs7n.dt)=0
.nodeset v(xdut.xcore.xota1.xrs7p.dt)=0
.nodeset v(xdut.xcore.xota1.xrs8n.dt)=0
.nodeset v(xdut.xcore.xota1.xrs8p.dt)=0
.nodeset v(xdut.xcore.xota1.xrs9n.dt)=0
.nodeset v(xdut.xcore.xota1.xrs9p.dt)=0
.nodeset v(xdut.xcore.xota1.xrzn.dt)=0
.nodeset v(xdut.xcore.xota1.xrzp.dt)=0
.nodeset v(xdut.xcore.xota1.zn)={0.649131+0.000168375*nodeset_bit3+0.000337165*nodeset_bit4+0.000674595*nodeset_bit5}
.nodeset v(xdut.xcore.xota1.zp)={0.649131+0.000168375*nodeset_bit3+0.000337165*nodeset_bit4+0.000674595*nodeset_bit5}
.nodeset v(xdut.xcore.xota2.cm)=0.996107
.nodeset v(xdut.xcore.xota2.cmfb)=1.22345
.nodeset v(xdut.xcore.xota2.cref)=1.21389
.nodeset v(xdut.xcore.xota2.ctail)=1.7429
.nodeset v(xdut.xcore.xota2.d1n)={0.648131+0.000176113*nodeset_bit4+0.000352606*nodeset_bit5}
.nodeset v(xdut.xcore.xota2.d1p)={0.648131+0.000176161*nodeset_bit4+0.000352685*nodeset_bit5}
.nodeset v(xdut.xcore.xota2.sn1)=0.996133
.nodeset v(xdut.xcore.xota2.sn10)=0.996112
.nodeset v(xdut.xcore.xota2.sn11)=0.996111
.nodeset v(xdut.xcore.xota2.sn12)=0.99611
.nodeset v(xdut.xcore.xota2.sn13)=0.996109
.nodeset v(xdut.xcore.xota2.sn14)=0.996108
.nodeset v(xdut.xcore.xota2.sn15)=0.996107
.nodeset v(xdut.xcore.xota2.sn2)=0.99613
.nodeset v(xdut.xcore.xota2.sn3)=0.996127
.nodeset v(xdut.xcore.xota2.sn4)=0.996125
.nodeset v(xdut.xcore.xota2.sn5)=0.996122
.nodeset v(xdut.xcore.xota2.sn6)=0.99612
.nodeset v(xdut.xcore.xota2.sn7)=0.996118
.nodeset v(xdut.xcore.xota2.sn8)=0.996116
.nodeset v(xdut.xcore.xota2.sn9)=0.996114
.nodeset v(xdut.xcore.xota2.sp1)=0.996121
.nodeset v(xdut.xcore.xota2.sp10)=0.996108
.nodeset v(xdut.xcore.xota2.sp11)=0.996107
.nodeset v(xdut.xcore.xota2.sp12)=0.996106
.nodeset v(xdut.xcore.xota2.sp13)=0.996106
.nodeset v(xdut.xcore.xota2.sp14)=0.996106
.nodeset v(xdut.xcore.xota2.sp15)=0.996106
.nodeset v(xdut.xcore.xota2.sp2)=0.996119
.nodeset v(xdut.xcore.xota2.sp3)=0.996117
.nodeset v(xdut.xcore.xota2.sp4)=0.996115
.nodeset v(xdut.xcore.xota2.sp5)=0.996113
.nodeset v(xdut.xcore.xota2.sp6)=0.996112
.nodeset v(xdut.xcore.xota2.sp7)=0.99611
.nodeset v(xdut.xcore.xota2.sp8)=0.996109
.nodeset v(xdut.xcore.xota2.sp9)=0.996108
.nodeset v(xdut.xcore.xota2.tail)={1.58437+0.000100752*nodeset_bit0-0.000224875*nodeset_bit4-0.000365989*nodeset_bit5}
.nodeset v(xdut.xcore.xota2.xccn.1)={0.648131+0.000176161*nodeset_bit4+0.000352685*nodeset_bit5}
.nodeset v(xdut.xcore.xota2.xccp.1)={0.648131+0.000176113*nodeset_bit4+0.000352606*nodeset_bit5}
.nodeset v(xdut.xcore.xota2.xcsn.1)=0.996136
.nodeset v(xdut.xcore.xota2.xcsp.1)=0.996123
.nodeset v(xdut.xcore.xota2.xrs10n.dt)=0
.nodeset v(xdut.xcore.xota2.xrs10p.dt)=0
.nodeset v(xdut.xcore.xota2.xrs11n.dt)=0
.nodeset v(xdut.xcore.xota2.xrs11p.dt)=0
.nodeset v(xdut.xcore.xota2.xrs12n.dt)=0
.nodeset v(xdut.xcore.xota2.xrs12p.dt)=0
.nodeset v(xdut.xcore.xota2.xrs13n.dt)=0
.nodeset v(xdut.xcore.xota2.xrs13p.dt)=0
.nodeset v(xdut.xcore.xota2.xrs14n.dt)=0
.nodeset v(xdut.xcore.xota2.xrs14p.dt)=0
.nodeset v(xdut.xcore.xota2.xrs15n.dt)=0
.nodeset v(xdut.xcore.xota2.xrs15p.dt)=0
.nodeset v(xdut.xcore.xota2.xrs16n.dt)=0
.nodeset v(xdut.xcore.xota2.xrs16p.dt)=0
.nodeset v(xdut.xcore.xota2.xrs1n.dt)=0
.nodeset v(xdut.xcore.xota2.xrs1p.dt)=0
.nodeset v(xdut.xcore.xota2.xrs2n.dt)=0
.nodeset v(xdut.xcore.xota2.xrs2p.dt)=0
.nodeset v(xdut.xcore.xota2.xrs3n.dt)=0
.nodeset v(xdut.xcore.xota2.xrs3p.dt)=0
.nodeset v(xdut.xcore.xota2.xrs4n.dt)=0
.nodeset v(xdut.xcore.xota2.xrs4p.dt)=0
.nodeset v(xdut.xcore.xota2.xrs5n.dt)=0
.nodeset v(xdut.xcore.xota2.xrs5p.dt)=0
.nodeset v(xdut.xcore.xota2.xrs6n.dt)=0
.nodeset v(xdut.xcore.xota2.xrs6p.dt)=0
.nodeset v(xdut.xcore.xota2.xrs7n.dt)=0
.nodeset v(xdut.xcore.xota2.xrs7p.dt)=0
.nodeset v(xdut.xcore.xota2.xrs8n.dt)=0
.nodeset v(xdut.xcore.xota2.xrs8p.dt)=0
.nodeset v(xdut.xcore.xota2.xrs9n.dt)=0
.nodeset v(xdut.xcore.xota2.xrs9p.dt)=0
.nodeset v(xdut.xcore.xota2.xrzn.dt)=0
.nodeset v(xdut.xcore.xota2.xrzp.dt)=0
.nodeset v(xdut.xcore.xota2.zn)={0.648131+0.000176161*nodeset_bit4+0.000352685*nodeset_bit5}
.nodeset v(xdut.xcore.xota2.zp)={0.648131+0.000176113*nodeset_bit4+0.000352606*nodeset_bit5}
.nodeset v(xdut.xdac.b0)={1.17723+0.0132534*nodeset_bit0+0.00208204*nodeset_bit1+0.00208204*nodeset_bit2+0.00208204*nodeset_bit3+0.00208204*nodeset_bit4+0.00208204*nodeset_bit5}
.nodeset v(xdut.xdac.b1)={1.20583+0.00154856*nodeset_bit0+0.0127359*nodeset_bit1+0.00154856*nodeset_bit2+0.00154856*nodeset_bit3+0.00154856*nodeset_bit4+0.00154856*nodeset_bit5}
.nodeset v(xdut.xdac.b2)={1.23774+0.00128094*nodeset_bit0+0.00128094*nodeset_bit1+0.0125899*nodeset_bit2+0.00128094*nodeset_bit3+0.00128094*nodeset_bit4+0.00128094*nodeset_bit5}
.nodeset v(xdut.xdac.b3)={1.27518+0.001147*nodeset_bit0+0.001147*nodeset_bit1+0.001147*nodeset_bit2+0.012778*nodeset_bit3+0.001147*nodeset_bit4+0.001147*nodeset_bit5}
.nodeset v(xdut.xdac.b4)={1.32119+0.00105648*nodeset_bit0+0.00105648*nodeset_bit1+0.00105648*nodeset_bit2+0.00105648*nodeset_bit3+0.0134431*nodeset_bit4+0.00105647*nodeset_bit5}
.nodeset v(xdut.xdac.b5)={1.37998+0.000872703*nodeset_bit0+0.000872703*nodeset_bit1+0.000872703*nodeset_bit2+0.000872703*nodeset_bit3+0.000872699*nodeset_bit4+0.0151737*nodeset_bit5}
.nodeset v(xdut.xdac.dn0)={3.6-3.6*nodeset_bit0}
.nodeset v(xdut.xdac.dn1)={3.6-3.6*nodeset_bit1}
.nodeset v(xdut.xdac.dn2)={3.6-3.6*nodeset_bit2}
.nodeset v(xdut.xdac.dn3)={3.6-3.6*nodeset_bit3}
.nodeset v(xdut.xdac.dn4)={3.6-3.6*nodeset_bit4}
.nodeset v(xdut.xdac.dn5)={3.6-3.6*nodeset_bit5}
.nodeset v(xdut.xdac.nd0m)={0.112365+0.00117794*nodeset_bit0+0.00235541*nodeset_bit1+0.00471028*nodeset_bit2+0.00941988*nodeset_bit3+0.0188387*nodeset_bit4+0.0376751*nodeset_bit5}
.nodeset v(xdut.xdac.nd0s)={0.22473+0.00235589*nodeset_bit0+0.00471083*nodeset_bit1+0.00942058*nodeset_bit2+0.0188398*nodeset_bit3+0.0376773*nodeset_bit4+0.0753503*nodeset_bit5}
.nodeset v(xdut.xdac.nd1m)={0.112365+0.00117794*nodeset_bit0+0.00235541*nodeset_bit1+0.00471028*nodeset_bit2+0.00941988*nodeset_bit3+0.0188387*nodeset_bit4+0.0376751*nodeset_bit5}
.nodeset v(xdut.xdac.nd1s)={0.22473+0.00235589*nodeset_bit0+0.00471083*nodeset_bit1+0.00942058*nodeset_bit2+0.0188398*nodeset_bit3+0.0376773*nodeset_bit4+0.0753503*nodeset_bit5}
.nodeset v(xdut.xdac.nd2m)={0.112365+0.00117794*nodeset_bit0+0.00235541*nodeset_bit1+0.00471028*nodeset_bit2+0.00941988*nodeset_bit3+0.0188387*nodeset_bit4+0.0376751*nodeset_bit5}
.nodeset v(xdut.xdac.nd2s)={0.22473+0.00235589*nodeset_bit0+0.00471083*nodeset_bit1+0.00942058*nodeset_bit2+0.0188398*nodeset_bit3+0.0376773*nodeset_bit4+0.0753503*nodeset_bit5}
.nodeset v(xdut.xdac.nd3m)={0.112365+0.00117794*nodeset_bit0+0.00235541*nodeset_bit1+0.00471028*nodeset_bit2+0.00941988*nodeset_bit3+0.0188387*nodeset_bit4+0.0376751*nodeset_bit5}
.nodeset v(xdut.xdac.nd3s)={0.22473+0.00235589*nodeset_bit0+0.00471083*nodeset_bit1+0.00942058*nodeset_bit2+0.0188398*nodeset_bit3+0.0376773*nodeset_bit4+0.0753503*nodeset_bit5}
.nodeset v(xdut.xdac.nf0m)={0.112831+0.00117471*nodeset_bit0+0.00235272*nodeset_bit1+0.0047086*nodeset_bit2+0.00941993*nodeset_bit3+0.0188412*nodeset_bit4+0.0376794*nodeset_bit5}
.nodeset v(xdut.xdac.nf0s)={0.225663+0.00234943*nodeset_bit0+0.00470544*nodeset_bit1+0.0094172*nodeset_bit2+0.0188399*nodeset_bit3+0.0376825*nodeset_bit4+0.0753589*nodeset_bit5}
.nodeset v(xdut.xdac.nf1m)={0.112831+0.00117471*nodeset_bit0+0.00235272*nodeset_bit1+0.0047086*nodeset_bit2+0.00941993*nodeset_bit3+0.0188412*nodeset_bit4+0.0376794*nodeset_bit5}
.nodeset v(xdut.xdac.nf1s)={0.225663+0.00234943*nodeset_bit0+0.00470544*nodeset_bit1+0.0094172*nodeset_bit2+0.0188399*nodeset_bit3+0.0376825*nodeset_bit4+0.0753589*nodeset_bit5}
.nodeset v(xdut.xdac.nf2m)={0.112831+0.00117471*nodeset_bit0+0.00235272*nodeset_bit1+0.0047086*nodeset_bit2+0.00941993*nodeset_bit3+0.0188412*nodeset_bit4+0.0376794*nodeset_bit5}
.nodeset v(xdut.xdac.nf2s)={0.225663+0.00234943*nodeset_bit0+0.00470544*nodeset_bit1+0.0094172*nodeset_bit2+0.0188399*nodeset_bit3+0.0376825*nodeset_bit4+0.0753589*nodeset_bit5}
.nodeset v(xdut.xdac.nf3m)={0.112831+0.00117471*nodeset_bit0+0.00235272*nodeset_bit1+0.0047086*nodeset_bit2+0.00941993*nodeset_bit3+0.0188412*nodeset_bit4+0.0376794*nodeset_bit5}
.nodeset v(xdut.xdac.nf3s)={0.225663+0.00234943*nodeset_bit0+0.00470544*nodeset_bit1+0.0094172*nodeset_bit2+0.0188399*nodeset_bit3+0.0376825*nodeset_bit4+0.0753589*nodeset_bit5}
.nodeset v(xdut.xdac.ns1n0m)={0.112412+0.00117355*nodeset_bit0+0.00234957*nodeset_bit1+0.00470151*nodeset_bit2+0.00940507*nodeset_bit3+0.0188112*nodeset_bit4+0.03762*nodeset_bit5}
.nodeset v(xdut.xdac.ns1n0s)={0.224824+0.00234711*nodeset_bit0+0.00469915*nodeset_bit1+0.00940303*nodeset_bit2+0.0188102*nodeset_bit3+0.0376224*nodeset_bit4+0.0752401*nodeset_bit5}
.nodeset v(xdut.xdac.ns1n1m)={0.112412+0.00117355*nodeset_bit0+0.00234957*nodeset_bit1+0.00470151*nodeset_bit2+0.00940507*nodeset_bit3+0.0188112*nodeset_bit4+0.03762*nodeset_bit5}
.nodeset v(xdut.xdac.ns1n1s)={0.224824+0.00234711*nodeset_bit0+0.00469915*nodeset_bit1+0.00940303*nodeset_bit2+0.0188102*nodeset_bit3+0.0376224*nodeset_bit4+0.0752401*nodeset_bit5}
.nodeset v(xdut.xdac.ns1n2m)={0.112412+0.00117355*nodeset_bit0+0.00234957*nodeset_bit1+0.00470151*nodeset_bit2+0.00940507*nodeset_bit3+0.0188112*nodeset_bit4+0.03762*nodeset_bit5}
.nodeset v(xdut.xdac.ns1n2s)={0.224824+0.00234711*nodeset_bit0+0.00469915*nodeset_bit1+0.00940303*nodeset_bit2+0.0188102*nodeset_bit3+0.0376224*nodeset_bit4+0.0752401*nodeset_bit5}
.nodeset v(xdut.xdac.ns1p0m)={0.112412+0.00117355*nodeset_bit0+0.00234957*nodeset_bit1+0.00470151*nodeset_bit2+0.00940507*nodeset_bit3+0.0188112*nodeset_bit4+0.03762*nodeset_bit5}
.nodeset v(xdut.xdac.ns1p0s)={0.224824+0.00234711*nodeset_bit0+0.00469915*nodeset_bit1+0.00940303*nodeset_bit2+0.0188102*nodeset_bit3+0.0376224*nodeset_bit4+0.0752401*nodeset_bit5}
.nodeset v(xdut.xdac.ns1p1m)={0.112412+0.00117355*nodeset_bit0+0.00234957*nodeset_bit1+0.00470151*nodeset_bit2+0.00940507*nodeset_bit3+0.0188112*nodeset_bit4+0.03762*nodeset_bit5}
.nodeset v(xdut.xdac.ns1p1s)={0.224824+0.00234711*nodeset_bit0+0.00469915*nodeset_bit1+0.00940303*nodeset_bit2+0.0188102*nodeset_bit3+0.0376224*nodeset_bit4+0.0752401*nodeset_bit5}
.nodeset v(xdut.xdac.ns1p2m)={0.112412+0.00117355*nodeset_bit0+0.00234957*nodeset_bit1+0.00470151*nodeset_bit2+0.00940507*nodeset_bit3+0.0188112*nodeset_bit4+0.03762*nodeset_bit5}
.nodeset v(xdut.xdac.ns1p2s)={0.224824+0.00234711*nodeset_bit0+0.00469915*nodeset_bit1+0.00940303*nodeset_bit2+0.0188102*nodeset_bit3+0.0376224*nodeset_bit4+0.0752401*nodeset_bit5}
.nodeset v(xdut.xdac.ns2n0m)={0.112411+0.00117355*nodeset_bit0+0.00234956*nodeset_bit1+0.00470149*nodeset_bit2+0.00940504*nodeset_bit3+0.0188111*nodeset_bit4+0.0376199*nodeset_bit5}
.nodeset v(xdut.xdac.ns2n0s)={0.224823+0.00234709*nodeset_bit0+0.00469913*nodeset_bit1+0.00940299*nodeset_bit2+0.0188101*nodeset_bit3+0.0376223*nodeset_bit4+0.0752398*nodeset_bit5}
.nodeset v(xdut.xdac.ns2p0m)={0.112411+0.00117355*nodeset_bit0+0.00234956*nodeset_bit1+0.00470149*nodeset_bit2+0.00940504*nodeset_bit3+0.0188111*nodeset_bit4+0.0376199*nodeset_bit5}
.nodeset v(xdut.xdac.ns2p0s)={0.224823+0.00234709*nodeset_bit0+0.00469913*nodeset_bit1+0.00940299*nodeset_bit2+0.0188101*nodeset_bit3+0.0376223*nodeset_bit4+0.0752398*nodeset_bit5}
.nodeset v(xdut.xdac.pd0s)={3.52457-0.000782294*nodeset_bit0-0.0015658*nodeset_bit1-0.00313268*nodeset_bit2-0.00626606*nodeset_bit3-0.0125316*nodeset_bit4-0.02506*nodeset_bit5}
.nodeset v(xdut.xdac.pd1s)={3.52457-0.000782294*nodeset_bit0-0.0015658*nodeset_bit1-0.00313268*nodeset_bit2-0.00626606*nodeset_bit3-0.0125316*nodeset_bit4-0.02506*nodeset_bit5}
.nodeset v(xdut.xdac.pd2s)={3.52457-0.000782294*nodeset_bit0-0.0015658*nodeset_bit1-0.00313268*nodeset_bit2-0.00626606*nodeset_bit3-0.0125316*nodeset_bit4-0.02506*nodeset_bit5}
.nodeset v(xdut.xdac.pd3s)={3.52457-0.000782294*nodeset_bit0-0.0015658*nodeset_bit1-0.00313268*nodeset_bit2-0.00626606*nodeset_bit3-0.0125316*nodeset_bit4-0.02506*nodeset_bit5}
.nodeset v(xdut.xdac.pd4s)={3.52457-0.000782294*nodeset_bit0-0.0015658*nodeset_bit1-0.00313268*nodeset_bit2-0.00626606*nodeset_bit3-0.0125316*nodeset_bit4-0.02506*nodeset_bit5}
.nodeset v(xdut.xdac.pd5s)={3.52457-0.000782294*nodeset_bit0-0.0015658*nodeset_bit1-0.00313268*nodeset_bit2-0.00626606*nodeset_bit3-0.0125316*nodeset_bit4-0.02506*nodeset_bit5}
.nodeset v(xdut.xdac.pg)={3.01168-0.000889135*nodeset_bit0-0.00278502*nodeset_bit1-0.00655829*nodeset_bit2-0.0140342*nodeset_bit3-0.0287266*nodeset_bit4-0.057225*nodeset_bit5}
.nodeset v(xdut.xdac.pm00s)={3.52437-0.000775438*nodeset_bit0-0.00155827*nodeset_bit1-0.00312375*nodeset_bit2-0.00625401*nodeset_bit3-0.0125122*nodeset_bit4-0.025021*nodeset_bit5}
.nodeset v(xdut.xdac.pm01s)={3.52437-0.000775438*nodeset_bit0-0.00155827*nodeset_bit1-0.00312375*nodeset_bit2-0.00625401*nodeset_bit3-0.0125122*nodeset_bit4-0.025021*nodeset_bit5}
.nodeset v(xdut.xdac.pm02s)={3.52437-0.000775438*nodeset_bit0-0.00155827*nodeset_bit1-0.00312375*nodeset_bit2-0.00625401*nodeset_bit3-0.0125122*nodeset_bit4-0.025021*nodeset_bit5}
.nodeset v(xdut.xdac.pm03s)={3.52437-0.000775438*nodeset_bit0-0.00155827*nodeset_bit1-0.00312375*nodeset_bit2-0.00625401*nodeset_bit3-0.0125122*nodeset_bit4-0.025021*nodeset_bit5}
.nodeset v(xdut.xdac.pm04s)={3.52437-0.000775438*nodeset_bit0-0.00155827*nodeset_bit1-0.00312375*nodeset_bit2-0.00625401*nodeset_bit3-0.0125122*nodeset_bit4-0.025021*nodeset_bit5}
.nodeset v(xdut.xdac.pm05s)={3.52437-0.000775438*nodeset_bit0-0.00155827*nodeset_bit1-0.00312375*nodeset_bit2-0.00625401*nodeset_bit3-0.0125122*nodeset_bit4-0.025021*nodeset_bit5}
.nodeset v(xdut.xdac.pm10s)={3.52437-0.000775438*nodeset_bit0-0.00155827*nodeset_bit1-0.00312375*nodeset_bit2-0.00625401*nodeset_bit3-0.0125122*nodeset_bit4-0.025021*nodeset_bit5}
.nodeset v(xdut.xdac.pm11s)={3.52437-0.000775438*nodeset_bit0-0.00155827*nodeset_bit1-0.00312375*nodeset_bit2-0.00625401*nodeset_bit3-0.0125122*nodeset_bit4-0.025021*nodeset_bit5}
.nodeset v(xdut.xdac.pm12s)={3.52437-0.000775438*nodeset_bit0-0.00155827*nodeset_bit1-0.00312375*nodeset_bit2-0.00625401*nodeset_bit3-0.0125122*nodeset_bit4-0.025021*nodeset_bit5}
.nodeset v(xdut.xdac.pm13s)={3.52437-0.000775438*nodeset_bit0-0.00155827*nodeset_bit1-0.00312375*nodeset_bit2-0.00625401*nodeset_bit3-0.0125122*nodeset_bit4-0.025021*nodeset_bit5}
.nodeset v(xdut.xdac.pm14s)={3.52437-0.000775438*nodeset_bit0-0.00155827*nodeset_bit1-0.00312375*nodeset_bit2-0.00625401*nodeset_bit3-0.0125122*nodeset_bit4-0.025021*nodeset_bit5}
.nodeset v(xdut.xdac.pm15s)={3.52437-0.000775438*nodeset_bit0-0.00155827*nodeset_bit1-0.00312375*nodeset_bit2-0.00625401*nodeset_bit3-0.0125122*nodeset_bit4-0.025021*nodeset_bit5}
.nodeset v(xdut.xdac.pm20s)={3.52437-0.000775445*nodeset_bit0-0.00155828*nodeset_bit1-0.00312376*nodeset_bit2-0.00625403*nodeset_bit3-0.0125122*nodeset_bit4-0.0250211*nodeset_bit5}
.nodeset v(xdut.xdac.pm21s)={3.52437-0.000775445*nodeset_bit0-0.00155828*nodeset_bit1-0.00312376*nodeset_bit2-0.00625403*nodeset_bit3-0.0125122*nodeset_bit4-0.0250211*nodeset_bit5}
.nodeset v(xdut.xdac.pm22s)={3.52437-0.000775445*nodeset_bit0-0.00155828*nodeset_bit1-0.00312376*nodeset_bit2-0.00625403*nodeset_bit3-0.0125122*nodeset_bit4-0.0250211*nodeset_bit5}
.nodeset v(xdut.xdac.pm23s)={3.52437-0.000775445*nodeset_bit0-0.00155828*nodeset_bit1-0.00312376*nodeset_bit2-0.00625403*nodeset_bit3-0.0125122*nodeset_bit4-0.0250211*nodeset_bit5}
.nodeset v(xdut.xdac.pm24s)={3.52437-0.000775445*nodeset_bit0-0.00155828*nodeset_bit1-0.00312376*nodeset_bit2-0.00625403*nodeset_bit3-0.0125122*nodeset_bit4-0.0250211*nodeset_bit5}
.nodeset v(xdut.xdac.pm25s)={3.52437-0.000775445*nodeset_bit0-0.00155828*nodeset_bit1-0.00312376*nodeset_bit2-0.00625403*nodeset_bit3-0.0125122*nodeset_bit4-0.0250211*nodeset_bit5}
.nodeset v(xdut.xdac.pm30s)={3.52437-0.000775445*nodeset_bit0-0.00155828*nodeset_bit1-0.00312376*nodeset_bit2-0.00625403*nodeset_bit3-0.0125122*nodeset_bit4-0.0250211*nodeset_bit5}
.nodeset v(xdut.xdac.pm31s)={3.52437-0.000775445*nodeset_bit0-0.00155828*nodeset_bit1-0.00312376*nodeset_bit2-0.00625403*nodeset_bit3-0.0125122*nodeset_bit4-0.0250211*nodeset_bit5}
.nodeset v(xdut.xdac.pm32s)={3.52437-0.000775445*nodeset_bit0-0.00155828*nodeset_bit1-0.00312376*nodeset_bit2-0.00625403*nodeset_bit3-0.0125122*nodeset_bit4-0.0250211*nodeset_bit5}
.nodeset v(xdut.xdac.pm33s)={3.52437-0.000775445*nodeset_bit0-0.00155828*nodeset_bit1-0.00312376*nodeset_bit2-0.00625403*nodeset_bit3-0.0125122*nodeset_bit4-0.0250211*nodeset_bit5}
.nodeset v(xdut.xdac.pm34s)={3.52437-0.000775445*nodeset_bit0-0.00155828*nodeset_bit1-0.00312376*nodeset_bit2-0.00625403*nodeset_bit3-0.0125122*nodeset_bit4-0.0250211*nodeset_bit5}
.nodeset v(xdut.xdac.pm35s)={3.52437-0.000775445*nodeset_bit0-0.00155828*nodeset_bit1-0.00312376*nodeset_bit2-0.00625403*nodeset_bit3-0.0125122*nodeset_bit4-0.0250211*nodeset_bit5}
.nodeset v(xdut.xdac.sum)={0.884567+0.00271636*nodeset_bit0+0.00697031*nodeset_bit1+0.0154515*nodeset_bit2+0.032311*nodeset_bit3+0.0656483*nodeset_bit4+0.130986*nodeset_bit5}
.nodeset v(xdut.xdac.xrnd0a.dt)=0
.nodeset v(xdut.xdac.xrnd0b.dt)=0
.nodeset v(xdut.xdac.xrnd1a.dt)=0
.nodeset v(xdut.xdac.xrnd1b.dt)=0
.nodeset v(xdut.xdac.xrnd2a.dt)=0
.nodeset v(xdut.xdac.xrnd2b.dt)=0
.nodeset v(xdut.xdac.xrnd3a.dt)=0
.nodeset v(xdut.xdac.xrnd3b.dt)=0
.nodeset v(xdut.xdac.xrnf0a.dt)=0
.nodeset v(xdut.xdac.xrnf0b.dt)=0
.nodeset v(xdut.xdac.xrnf1a.dt)=0
.nodeset v(xdut.xdac.xrnf1b.dt)=0
.nodeset v(xdut.xdac.xrnf2a.dt)=0
.nodeset v(xdut.xdac.xrnf2b.dt)=0
.nodeset v(xdut.xdac.xrnf3a.dt)=0
.nodeset v(xdut.xdac.xrnf3b.dt)=0
.nodeset v(xdut.xdac.xrns1n0a.dt)=0
.nodeset v(xdut.xdac.xrns1n0b.dt)=0
.nodeset v(xdut.xdac.xrns1n1a.dt)=0
.nodeset v(xdut.xdac.xrns1n1b.dt)=0
.nodeset v(xdut.xdac.xrns1n2a.dt)=0
.nodeset v(xdut.xdac.xrns1n2b.dt)=0
.nodeset v(xdut.xdac.xrns1p0a.dt)=0
.nodeset v(xdut.xdac.xrns1p0b.dt)=0
.nodeset v(xdut.xdac.xrns1p1a.dt)=0
.nodeset v(xdut.xdac.xrns1p1b.dt)=0
.nodeset v(xdut.xdac.xrns1p2a.dt)=0
.nodeset v(xdut.xdac.xrns1p2b.dt)=0
.nodeset v(xdut.xdac.xrns2n0a.dt)=0
.nodeset v(xdut.xdac.xrns2n0b.dt)=0
.nodeset v(xdut.xdac.xrns2p0a.dt)=0
.nodeset v(xdut.xdac.xrns2p0b.dt)=0
.nodeset v(xdut.xdac.xrpd0.dt)=0
.nodeset v(xdut.xdac.xrpd1.dt)=0
.nodeset v(xdut.xdac.xrpd2.dt)=0
.nodeset v(xdut.xdac.xrpd3.dt)=0
.nodeset v(xdut.xdac.xrpd4.dt)=0
.nodeset v(xdut.xdac.xrpd5.dt)=0
.nodeset v(xdut.xdac.xrpm00.dt)=0
.nodeset v(xdut.xdac.xrpm01.dt)=0
.nodeset v(xdut.xdac.xrpm02.dt)=0
.nodeset v(xdut.xdac.xrpm03.dt)=0
.nodeset v(xdut.xdac.xrpm04.dt)=0
.nodeset v(xdut.xdac.xrpm05.dt)=0
.nodeset v(xdut.xdac.xrpm10.dt)=0
.nodeset v(xdut.xdac.xrpm11.dt)=0
.nodeset v(xdut.xdac.xrpm12.dt)=0
.nodeset v(xdut.xdac.xrpm13.dt)=0
.nodeset v(xdut.xdac.xrpm14.dt)=0
.nodeset v(xdut.xdac.xrpm15.dt)=0
.nodeset v(xdut.xdac.xrpm20.dt)=0
.nodeset v(xdut.xdac.xrpm21.dt)=0
.nodeset v(xdut.xdac.xrpm22.dt)=0
.nodeset v(xdut.xdac.xrpm23.dt)=0
.nodeset v(xdut.xdac.xrpm24.dt)=0
.nodeset v(xdut.xdac.xrpm25.dt)=0
.nodeset v(xdut.xdac.xrpm30.dt)=0
.nodeset v(xdut.xdac.xrpm31.dt)=0
.nodeset v(xdut.xdac.xrpm32.dt)=0
.nodeset v(xdut.xdac.xrpm33.dt)=0
.nodeset v(xdut.xdac.xrpm34.dt)=0
.nodeset v(xdut.xdac.xrpm35.dt)=0
.nodeset v(xdut.xinject.dump)=0.180751
.nodeset v(xdut.xinject.nb1[0])=4.57066e-07
.nodeset v(xdut.xinject.nb1[1])=4.57066e-07
.nodeset v(xdut.xinject.nb1[2])=4.57066e-07
.nodeset v(xdut.xinject.nb1[3])=4.57066e-07
.nodeset v(xdut.xinject.nb1[4])=4.57066e-07
.nodeset v(xdut.xinject.nb1[5])=4.57066e-07
.nodeset v(xdut.xinject.nb1[6])=4.57066e-07
.nodeset v(xdut.xinject.nb1[7])=4.57066e-07
.nodeset v(xdut.xinject.nb2[0])=2.2723e-07
.nodeset v(xdut.xinject.nb2[1])=2.2723e-07
.nodeset v(xdut.xinject.nb2[2])=2.2723e-07
.nodeset v(xdut.xinject.nb2[3])=2.2723e-07
.nodeset v(xdut.xinject.nb2[4])=2.2723e-07
.nodeset v(xdut.xinject.nb2[5])=2.2723e-07
.nodeset v(xdut.xinject.nb2[6])=2.2723e-07
.nodeset v(xdut.xinject.nb2[7])=2.2723e-07
.nodeset v(xdut.xinject.ng)=6.92142e-07
.nodeset v(xdut.xinject.nh1[0])=0.0363966
.nodeset v(xdut.xinject.nh1[1])=0.0363966
.nodeset v(xdut.xinject.nh1[2])=0.0363966
.nodeset v(xdut.xinject.nh1[3])=0.0363966
.nodeset v(xdut.xinject.nh1[4])=0.0363966
.nodeset v(xdut.xinject.nh1[5])=0.0363966
.nodeset v(xdut.xinject.nh1[6])=0.0363966
.nodeset v(xdut.xinject.nh1[7])=0.0363966
.nodeset v(xdut.xinject.nh1[8])=0.0363966
.nodeset v(xdut.xinject.nh2[0])=0.0134864
.nodeset v(xdut.xinject.nh2[1])=0.0134864
.nodeset v(xdut.xinject.nh2[2])=0.0134864
.nodeset v(xdut.xinject.nh2[3])=0.0134864
.nodeset v(xdut.xinject.nh2[4])=0.0134864
.nodeset v(xdut.xinject.nh2[5])=0.0134864
.nodeset v(xdut.xinject.nh2[6])=0.0134864
.nodeset v(xdut.xinject.nh2[7])=0.0134864
.nodeset v(xdut.xinject.nh2[8])=0.0134864
.nodeset v(xdut.xinject.nk1[0])=0.0372613
.nodeset v(xdut.xinject.nk1[1])=0.0372613
.nodeset v(xdut.xinject.nk2[0])=0.0138396
.nodeset v(xdut.xinject.nk2[1])=0.0138396
.nodeset v(xdut.xinject.nl1[0])=0.0366256
.nodeset v(xdut.xinject.nl1[1])=0.0366256
.nodeset v(xdut.xinject.nl1[2])=0.0366256
.nodeset v(xdut.xinject.nl1[3])=0.0366256
.nodeset v(xdut.xinject.nl1[4])=0.0366256
.nodeset v(xdut.xinject.nl1[5])=0.0366256
.nodeset v(xdut.xinject.nl1[6])=0.0366256
.nodeset v(xdut.xinject.nl2[0])=0.0135446
.nodeset v(xdut.xinject.nl2[1])=0.0135446
.nodeset v(xdut.xinject.nl2[2])=0.0135446
.nodeset v(xdut.xinject.nl2[3])=0.0135446
.nodeset v(xdut.xinject.nl2[4])=0.0135446
.nodeset v(xdut.xinject.nl2[5])=0.0135446
.nodeset v(xdut.xinject.nl2[6])=0.0135446
.nodeset v(xdut.xinject.nsh)=0.180751
.nodeset v(xdut.xinject.nsl)={0.998178-0.00021823*nodeset_bit4-0.000356219*nodeset_bit5}
.nodeset v(xdut.xinject.nz)=0.180751
.nodeset v(xdut.xinject.pd[0])=3.56911
.nodeset v(xdut.xinject.pd[10])=3.56911
.nodeset v(xdut.xinject.pd[11])=3.56911
.nodeset v(xdut.xinject.pd[12])=3.56911
.nodeset v(xdut.xinject.pd[1])=3.56911
.nodeset v(xdut.xinject.pd[2])=3.56911
.nodeset v(xdut.xinject.pd[3])=3.56911
.nodeset v(xdut.xinject.pd[4])=3.56911
.nodeset v(xdut.xinject.pd[5])=3.56911
.nodeset v(xdut.xinject.pd[6])=3.56911
.nodeset v(xdut.xinject.pd[7])=3.56911
.nodeset v(xdut.xinject.pd[8])=3.56911
.nodeset v(xdut.xinject.pd[9])=3.56911
.nodeset v(xdut.xinject.pg)=3.6
.nodeset v(xdut.xinject.ph[0])=3.51407
.nodeset v(xdut.xinject.ph[1])=3.51407
.nodeset v(xdut.xinject.ph[2])=3.51407
.nodeset v(xdut.xinject.ph[3])=3.51407
.nodeset v(xdut.xinject.ph[4])=3.51407
.nodeset v(xdut.xinject.ph[5])=3.51407
.nodeset v(xdut.xinject.ph[6])=3.51407
.nodeset v(xdut.xinject.ph[7])=3.51407
.nodeset v(xdut.xinject.ph[8])=3.51407
.nodeset v(xdut.xinject.pk[0])=3.51403
.nodeset v(xdut.xinject.pk[1])=3.51403
.nodeset v(xdut.xinject.pl[0])=3.51407
.nodeset v(xdut.xinject.pl[1])=3.51407
.nodeset v(xdut.xinject.pl[2])=3.51407
.nodeset v(xdut.xinject.pl[3])=3.51407
.nodeset v(xdut.xinject.pl[4])=3.51407
.nodeset v(xdut.xinject.pl[5])=3.51407
.nodeset v(xdut.xinject.pl[6])=3.51407
.nodeset v(xdut.xinject.psh)=1.0217
.nodeset v(xdut.xinject.psl)={1.01877-0.00011726*nodeset_bit4-0.000191221*nodeset_bit5}
.nodeset v(xdut.xinject.pt[0])=3.51402
.nodeset v(xdut.xinject.pt[1])=3.51402
.nodeset v(xdut.xinject.pt[2])=3.51402
.nodeset v(xdut.xinject.pt[3])=3.51402
.nodeset v(xdut.xinject.pt[4])=3.51402
.nodeset v(xdut.xinject.pt[5])=3.51402
.nodeset v(xdut.xinject.pt[6])=3.51402
.nodeset v(xdut.xinject.pt[7])=3.51402
.nodeset v(xdut.xinject.pz)=0.994166
.nodeset v(xdut.xshift0.a)={3.59975-3.584*nodeset_bit0}
.nodeset v(xdut.xshift0.xrpu.dt)=0
.nodeset v(xdut.xshift1.a)={3.59975-3.584*nodeset_bit1}
.nodeset v(xdut.xshift1.xrpu.dt)=0
.nodeset v(xdut.xshift2.a)={3.59975-3.584*nodeset_bit2}
.nodeset v(xdut.xshift2.xrpu.dt)=0
.nodeset v(xdut.xshift3.a)={3.59975-3.584*nodeset_bit3}
.nodeset v(xdut.xshift3.xrpu.dt)=0
.nodeset v(xdut.xshift4.a)={3.59975-3.584*nodeset_bit4}
.nodeset v(xdut.xshift4.xrpu.dt)=0
.nodeset v(xdut.xshift5.a)={3.59975-3.584*nodeset_bit5}
.nodeset v(xdut.xshift5.xrpu.dt)=0
.nodeset v(xdut.xshiftcd.a)=3.59999
.nodeset v(xdut.xshiftcd.b)=3.45066e-08
.nodeset v(xdut.xshiftcd.in_b)=1.32
.nodeset v(xdut.xshiftce.a)=3.59999
.nodeset v(xdut.xshiftce.b)=3.45066e-08
.nodeset v(xdut.xshiftce.in_b)=1.32
.nodeset v(xdut.xshiftcs.a)=3.59999
.nodeset v(xdut.xshiftcs.b)=3.45066e-08
.nodeset v(xdut.xshiftcs.in_b)=1.32
.nodeset v(xdut.xshiften.a)=3.59999
.nodeset v(xdut.xshiften.b)=3.45066e-08
.nodeset v(xdut.xshiften.in_b)=1.32
.nodeset v(xdut.xshifthn.a)=3.59999
.nodeset v(xdut.xshifthn.b)=3.45066e-08
.nodeset v(xdut.xshifthn.in_b)=1.32
.nodeset v(xdut.xshifthp.a)=3.59999
.nodeset v(xdut.xshifthp.b)=3.45066e-08
.nodeset v(xdut.xshifthp.in_b)=1.32
.nodeset v(xdut.xshiftl.a)=3.59999
.nodeset v(xdut.xshiftl.b)=3.45066e-08
.nodeset v(xdut.xshiftl.in_b)=1.32
.nodeset v(xdut.xshiftout.mid)=3.6
.nodeset v(xdut.y1n)=0.99616
.nodeset v(xdut.y1p)=0.99616
