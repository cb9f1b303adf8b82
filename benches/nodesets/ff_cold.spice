* ff_cold: nodesets fitted on the code bits, typed by tools/nodesets.py
.param nodeset_bit0={floor(code/1)-2*floor(code/2)}
.param nodeset_bit1={floor(code/2)-2*floor(code/4)}
.param nodeset_bit2={floor(code/4)-2*floor(code/8)}
.param nodeset_bit3={floor(code/8)-2*floor(code/16)}
.param nodeset_bit4={floor(code/16)-2*floor(code/32)}
.param nodeset_bit5={floor(code/32)-2*floor(code/64)}
.nodeset v(inn)=1.00012
.nodeset v(inp)=1.00012
.nodeset v(iref)=1.40674
.nodeset v(outn)=0.999082
.nodeset v(outp)=0.999082
.nodeset v(xdut.cd)=3.6779e-09
.nodeset v(xdut.cd_b)=3.6
.nodeset v(xdut.cen)=3.6779e-09
.nodeset v(xdut.cen_b)=3.6
.nodeset v(xdut.cmp)=3.73122e-09
.nodeset v(xdut.cmp_b)=3.6
.nodeset v(xdut.cs)=3.6779e-09
.nodeset v(xdut.cs_b)=3.6
.nodeset v(xdut.d0)={3.67777e-09+3.6*nodeset_bit0}
.nodeset v(xdut.d1)={3.67777e-09+3.6*nodeset_bit1}
.nodeset v(xdut.d2)={3.67777e-09+3.6*nodeset_bit2}
.nodeset v(xdut.d3)={3.67776e-09+3.6*nodeset_bit3}
.nodeset v(xdut.d4)={3.67776e-09+3.6*nodeset_bit4}
.nodeset v(xdut.d5)={3.67777e-09+3.6*nodeset_bit5}
.nodeset v(xdut.ib1)=2.57228
.nodeset v(xdut.ib2)=2.57228
.nodeset v(xdut.icmp)=1.62751e-07
.nodeset v(xdut.iped)=2.59335
.nodeset v(xdut.itone)=2.15107e-10
.nodeset v(xdut.iu)=2.79555
.nodeset v(xdut.m0)={1.98375+0.00909397*nodeset_bit0+0.0182075*nodeset_bit1+0.0364356*nodeset_bit2+0.0728946*nodeset_bit3+0.145815*nodeset_bit4+0.291636*nodeset_bit5}
.nodeset v(xdut.m1)={1.98375+0.00909397*nodeset_bit0+0.0182075*nodeset_bit1+0.0364356*nodeset_bit2+0.0728946*nodeset_bit3+0.145815*nodeset_bit4+0.291636*nodeset_bit5}
.nodeset v(xdut.m2)={1.98341+0.00909422*nodeset_bit0+0.0182077*nodeset_bit1+0.0364357*nodeset_bit2+0.0728946*nodeset_bit3+0.145815*nodeset_bit4+0.291636*nodeset_bit5}
.nodeset v(xdut.m3)={1.98341+0.00909422*nodeset_bit0+0.0182077*nodeset_bit1+0.0364357*nodeset_bit2+0.0728946*nodeset_bit3+0.145815*nodeset_bit4+0.291636*nodeset_bit5}
.nodeset v(xdut.ten)=3.6779e-09
.nodeset v(xdut.ten_b)=3.6
.nodeset v(xdut.thn)=3.6779e-09
.nodeset v(xdut.thn_b)=3.6
.nodeset v(xdut.thp)=3.6779e-09
.nodeset v(xdut.thp_b)=3.6
.nodeset v(xdut.tl)=3.6779e-09
.nodeset v(xdut.tl_b)=3.6
.nodeset v(xdut.vci)=1.00008
.nodeset v(xdut.x1n)={0.999727-0.000111397*nodeset_bit4-0.000171838*nodeset_bit5}
.nodeset v(xdut.x1p)={0.999727-0.000111397*nodeset_bit4-0.000171838*nodeset_bit5}
.nodeset v(xdut.x2n)={0.999388-0.000112999*nodeset_bit4-0.000174323*nodeset_bit5}
.nodeset v(xdut.x2p)={0.999388-0.000112999*nodeset_bit4-0.000174323*nodeset_bit5}
.nodeset v(xdut.xbias.bn1)=0.360105
.nodeset v(xdut.xbias.bn2)=0.24007
.nodeset v(xdut.xbias.bn3)=0.120035
.nodeset v(xdut.xbias.bn_s)=0.480141
.nodeset v(xdut.xbias.cm)=1.00125
.nodeset v(xdut.xbias.ib1_m)=0.220503
.nodeset v(xdut.xbias.ib1_s)=0.441007
.nodeset v(xdut.xbias.ib2_m)=0.220503
.nodeset v(xdut.xbias.ib2_s)=0.441007
.nodeset v(xdut.xbias.icmp_m)=7.73599e-08
.nodeset v(xdut.xbias.icmp_s)=1.5472e-07
.nodeset v(xdut.xbias.itone_m)=1.02246e-10
.nodeset v(xdut.xbias.itone_s)=2.04493e-10
.nodeset v(xdut.xbias.n1_s)=0.45351
.nodeset v(xdut.xbias.n1s1)=0.226755
.nodeset v(xdut.xbias.n2_s)=0.455625
.nodeset v(xdut.xbias.n2s1)=0.227812
.nodeset v(xdut.xbias.p2_s)=3.14648
.nodeset v(xdut.xbias.p2s1)=3.37324
.nodeset v(xdut.xbias.p_copy)=1.29977
.nodeset v(xdut.xbias.p_d1)=2.80533
.nodeset v(xdut.xbias.p_gate)=2.29913
.nodeset v(xdut.xbias.p_s)=3.14659
.nodeset v(xdut.xbias.p_tail)=1.06891
.nodeset v(xdut.xbias.p_top)=1.90803
.nodeset v(xdut.xbias.pb)=2.74809
.nodeset v(xdut.xbias.ps1)=3.3733
.nodeset v(xdut.xbias.pt1)=0.460059
.nodeset v(xdut.xbias.pt2)=0.394336
.nodeset v(xdut.xbias.pt3)=0.328613
.nodeset v(xdut.xbias.pt4)=0.26289
.nodeset v(xdut.xbias.pt5)=0.197167
.nodeset v(xdut.xbias.pt6)=0.131445
.nodeset v(xdut.xbias.pt7)=0.0657223
.nodeset v(xdut.xbias.pt_s)=0.525782
.nodeset v(xdut.xbias.ref_m)=0.219624
.nodeset v(xdut.xbias.ref_s)=0.439248
.nodeset v(xdut.xbias.rep_g)=1.90993
.nodeset v(xdut.xbias.rep_m)=1.03408
.nodeset v(xdut.xbias.rq1)=1.68133
.nodeset v(xdut.xbias.rq2)=1.45463
.nodeset v(xdut.xbias.rq3)=1.22794
.nodeset v(xdut.xbias.ru1)=0.364797
.nodeset v(xdut.xbias.ru2)=0.291837
.nodeset v(xdut.xbias.ru3)=0.218878
.nodeset v(xdut.xbias.ru4)=0.145918
.nodeset v(xdut.xbias.ru5)=0.0729592
.nodeset v(xdut.xbias.s_d1)=0.637841
.nodeset v(xdut.xbias.s_gate)=0.345594
.nodeset v(xdut.xbias.s_tail)=1.70131
.nodeset v(xdut.xbias.u_d1)=0.63652
.nodeset v(xdut.xbias.u_fb)=0.437757
.nodeset v(xdut.xbias.u_gate)=1.13084
.nodeset v(xdut.xbias.u_tail)=1.78221
.nodeset v(xdut.xbias.xcp.1)=3.6
.nodeset v(xdut.xbias.xcs.1)=0.345594
.nodeset v(xdut.xbias.xcu.1)=1.13084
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
.nodeset v(xdut.xcompar.common_b)=7.47099e-09
.nodeset v(xdut.xcompar.delayed)=3.76569e-09
.nodeset v(xdut.xcompar.early)=3.6
.nodeset v(xdut.xcompar.g1n)=0.189747
.nodeset v(xdut.xcompar.g1p)=0.189747
.nodeset v(xdut.xcompar.g2n)=0.189747
.nodeset v(xdut.xcompar.g2p)=0.189747
.nodeset v(xdut.xcompar.g3n)=0.189747
.nodeset v(xdut.xcompar.g3p)=0.189747
.nodeset v(xdut.xcompar.idle)=3.6
.nodeset v(xdut.xcompar.latchn)=1.12495e-15
.nodeset v(xdut.xcompar.latchp)=1.12501e-15
.nodeset v(xdut.xcompar.ltail)=0.456295
.nodeset v(xdut.xcompar.net1)=3.6
.nodeset v(xdut.xcompar.net2)=0.879626
.nodeset v(xdut.xcompar.net3)=3.6
.nodeset v(xdut.xcompar.net4)=2.92338
.nodeset v(xdut.xcompar.net5)=3.7355e-09
.nodeset v(xdut.xcompar.net6)=0.0105878
.nodeset v(xdut.xcompar.o1n)=5.44869e-07
.nodeset v(xdut.xcompar.o1p)=5.44869e-07
.nodeset v(xdut.xcompar.o2n)=4.66124e-07
.nodeset v(xdut.xcompar.o2p)=4.66124e-07
.nodeset v(xdut.xcompar.q)=3.75735e-09
.nodeset v(xdut.xcompar.q_b)=3.6
.nodeset v(xdut.xcompar.reset)=3.6
.nodeset v(xdut.xcompar.strobe)=3.76569e-09
.nodeset v(xdut.xcompar.tail1)=0.389306
.nodeset v(xdut.xcompar.tail2)=0.424954
.nodeset v(xdut.xcompar.timer)=3.76413e-09
.nodeset v(xdut.xcompar.trackn)=1.04494
.nodeset v(xdut.xcompar.trackp)=1.04494
.nodeset v(xdut.xcompar.vref)=0.189747
.nodeset v(xdut.xcompar.xcc2n.1)=0.189747
.nodeset v(xdut.xcompar.xcc2p.1)=0.189747
.nodeset v(xdut.xcompar.xcc3n.1)=0.189747
.nodeset v(xdut.xcompar.xcc3p.1)=0.189747
.nodeset v(xdut.xcompar.xcdelay.1)=3.76569e-09
.nodeset v(xdut.xcompar.xcref.1)=0.189747
.nodeset v(xdut.xcompar.xcsn.1)=0.189747
.nodeset v(xdut.xcompar.xcsp.1)=0.189747
.nodeset v(xdut.xcompar.xctimer.1)=3.76413e-09
.nodeset v(xdut.xcompar.xn)=1.3508e-09
.nodeset v(xdut.xcompar.xp)=1.3508e-09
.nodeset v(xdut.xcompar.xr1n.dt)=0
.nodeset v(xdut.xcompar.xr1p.dt)=0
.nodeset v(xdut.xcompar.xr2n.dt)=0
.nodeset v(xdut.xcompar.xr2p.dt)=0
.nodeset v(xdut.xcompar.xrdelay.dt)=0
.nodeset v(xdut.xcompar.zero)=3.6
.nodeset v(xdut.xcore.xc1n1.1)={0.999727-0.000111397*nodeset_bit4-0.000171838*nodeset_bit5}
.nodeset v(xdut.xcore.xc1n2.1)={0.999727-0.000111397*nodeset_bit4-0.000171838*nodeset_bit5}
.nodeset v(xdut.xcore.xc1n3.1)={0.999727-0.000111397*nodeset_bit4-0.000171838*nodeset_bit5}
.nodeset v(xdut.xcore.xc1n4.1)={0.999727-0.000111397*nodeset_bit4-0.000171838*nodeset_bit5}
.nodeset v(xdut.xcore.xc1p1.1)={0.999727-0.000111397*nodeset_bit4-0.000171838*nodeset_bit5}
.nodeset v(xdut.xcore.xc1p2.1)={0.999727-0.000111397*nodeset_bit4-0.000171838*nodeset_bit5}
.nodeset v(xdut.xcore.xc1p3.1)={0.999727-0.000111397*nodeset_bit4-0.000171838*nodeset_bit5}
.nodeset v(xdut.xcore.xc1p4.1)={0.999727-0.000111397*nodeset_bit4-0.000171838*nodeset_bit5}
.nodeset v(xdut.xcore.xc2n1.1)={0.999388-0.000112999*nodeset_bit4-0.000174323*nodeset_bit5}
.nodeset v(xdut.xcore.xc2n2.1)={0.999388-0.000112999*nodeset_bit4-0.000174323*nodeset_bit5}
.nodeset v(xdut.xcore.xc2n3.1)={0.999388-0.000112999*nodeset_bit4-0.000174323*nodeset_bit5}
.nodeset v(xdut.xcore.xc2n4.1)={0.999388-0.000112999*nodeset_bit4-0.000174323*nodeset_bit5}
.nodeset v(xdut.xcore.xc2n5.1)={0.999388-0.000112999*nodeset_bit4-0.000174323*nodeset_bit5}
.nodeset v(xdut.xcore.xc2n6.1)={0.999388-0.000112999*nodeset_bit4-0.000174323*nodeset_bit5}
.nodeset v(xdut.xcore.xc2n7.1)={0.999388-0.000112999*nodeset_bit4-0.000174323*nodeset_bit5}
.nodeset v(xdut.xcore.xc2n8.1)={0.999388-0.000112999*nodeset_bit4-0.000174323*nodeset_bit5}
.nodeset v(xdut.xcore.xc2p1.1)={0.999388-0.000112999*nodeset_bit4-0.000174323*nodeset_bit5}
.nodeset v(xdut.xcore.xc2p2.1)={0.999388-0.000112999*nodeset_bit4-0.000174323*nodeset_bit5}
.nodeset v(xdut.xcore.xc2p3.1)={0.999388-0.000112999*nodeset_bit4-0.000174323*nodeset_bit5}
.nodeset v(xdut.xcore.xc2p4.1)={0.999388-0.000112999*nodeset_bit4-0.000174323*nodeset_bit5}
.nodeset v(xdut.xcore.xc2p5.1)={0.999388-0.000112999*nodeset_bit4-0.000174323*nodeset_bit5}
.nodeset v(xdut.xcore.xc2p6.1)={0.999388-0.000112999*nodeset_bit4-0.000174323*nodeset_bit5}
.nodeset v(xdut.xcore.xc2p7.1)={0.999388-0.000112999*nodeset_bit4-0.000174323*nodeset_bit5}
.nodeset v(xdut.xcore.xc2p8.1)={0.999388-0.000112999*nodeset_bit4-0.000174323*nodeset_bit5}
.nodeset v(xdut.xcore.xota1.cm)=0.999049
.nodeset v(xdut.xcore.xota1.cmfb)=1.17559
.nodeset v(xdut.xcore.xota1.cref)=1.17314
.nodeset v(xdut.xcore.xota1.ctail)=1.8699
.nodeset v(xdut.xcore.xota1.d1n)={0.745809+0.000163727*nodeset_bit4+0.000327617*nodeset_bit5}
.nodeset v(xdut.xcore.xota1.d1p)={0.745809+0.000163727*nodeset_bit4+0.000327616*nodeset_bit5}
.nodeset v(xdut.xcore.xota1.sn1)=0.99908
.nodeset v(xdut.xcore.xota1.sn10)=0.999054
.nodeset v(xdut.xcore.xota1.sn11)=0.999053
.nodeset v(xdut.xcore.xota1.sn12)=0.999052
.nodeset v(xdut.xcore.xota1.sn13)=0.999051
.nodeset v(xdut.xcore.xota1.sn14)=0.99905
.nodeset v(xdut.xcore.xota1.sn15)=0.99905
.nodeset v(xdut.xcore.xota1.sn2)=0.999076
.nodeset v(xdut.xcore.xota1.sn3)=0.999072
.nodeset v(xdut.xcore.xota1.sn4)=0.999069
.nodeset v(xdut.xcore.xota1.sn5)=0.999066
.nodeset v(xdut.xcore.xota1.sn6)=0.999063
.nodeset v(xdut.xcore.xota1.sn7)=0.99906
.nodeset v(xdut.xcore.xota1.sn8)=0.999058
.nodeset v(xdut.xcore.xota1.sn9)=0.999056
.nodeset v(xdut.xcore.xota1.sp1)=0.99908
.nodeset v(xdut.xcore.xota1.sp10)=0.999054
.nodeset v(xdut.xcore.xota1.sp11)=0.999053
.nodeset v(xdut.xcore.xota1.sp12)=0.999052
.nodeset v(xdut.xcore.xota1.sp13)=0.999051
.nodeset v(xdut.xcore.xota1.sp14)=0.99905
.nodeset v(xdut.xcore.xota1.sp15)=0.99905
.nodeset v(xdut.xcore.xota1.sp2)=0.999076
.nodeset v(xdut.xcore.xota1.sp3)=0.999072
.nodeset v(xdut.xcore.xota1.sp4)=0.999069
.nodeset v(xdut.xcore.xota1.sp5)=0.999066
.nodeset v(xdut.xcore.xota1.sp6)=0.999063
.nodeset v(xdut.xcore.xota1.sp7)=0.99906
.nodeset v(xdut.xcore.xota1.sp8)=0.999058
.nodeset v(xdut.xcore.xota1.sp9)=0.999056
.nodeset v(xdut.xcore.xota1.tail)={1.75934-0.000111222*nodeset_bit4-0.000171528*nodeset_bit5}
.nodeset v(xdut.xcore.xota1.xccn.1)={0.745809+0.000163727*nodeset_bit4+0.000327616*nodeset_bit5}
.nodeset v(xdut.xcore.xota1.xccp.1)={0.745809+0.000163727*nodeset_bit4+0.000327617*nodeset_bit5}
.nodeset v(xdut.xcore.xota1.xcsn.1)=0.999084
.nodeset v(xdut.xcore.xota1.xcsp.1)=0.999084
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
.nodeset v(xdut.xcore.xota1.zn)={0.745809+0.000163727*nodeset_bit4+0.000327616*nodeset_bit5}
.nodeset v(xdut.xcore.xota1.zp)={0.745809+0.000163727*nodeset_bit4+0.000327617*nodeset_bit5}
.nodeset v(xdut.xcore.xota2.cm)=0.999048
.nodeset v(xdut.xcore.xota2.cmfb)=1.17559
.nodeset v(xdut.xcore.xota2.cref)=1.17314
.nodeset v(xdut.xcore.xota2.ctail)=1.8699
.nodeset v(xdut.xcore.xota2.d1n)={0.745265+0.000169182*nodeset_bit5}
.nodeset v(xdut.xcore.xota2.d1p)={0.745265+0.000169182*nodeset_bit5}
.nodeset v(xdut.xcore.xota2.sn1)=0.999078
.nodeset v(xdut.xcore.xota2.sn10)=0.999053
.nodeset v(xdut.xcore.xota2.sn11)=0.999051
.nodeset v(xdut.xcore.xota2.sn12)=0.99905
.nodeset v(xdut.xcore.xota2.sn13)=0.999049
.nodeset v(xdut.xcore.xota2.sn14)=0.999048
.nodeset v(xdut.xcore.xota2.sn15)=0.999048
.nodeset v(xdut.xcore.xota2.sn2)=0.999074
.nodeset v(xdut.xcore.xota2.sn3)=0.99907
.nodeset v(xdut.xcore.xota2.sn4)=0.999067
.nodeset v(xdut.xcore.xota2.sn5)=0.999064
.nodeset v(xdut.xcore.xota2.sn6)=0.999061
.nodeset v(xdut.xcore.xota2.sn7)=0.999059
.nodeset v(xdut.xcore.xota2.sn8)=0.999056
.nodeset v(xdut.xcore.xota2.sn9)=0.999054
.nodeset v(xdut.xcore.xota2.sp1)=0.999078
.nodeset v(xdut.xcore.xota2.sp10)=0.999052
.nodeset v(xdut.xcore.xota2.sp11)=0.999051
.nodeset v(xdut.xcore.xota2.sp12)=0.99905
.nodeset v(xdut.xcore.xota2.sp13)=0.999049
.nodeset v(xdut.xcore.xota2.sp14)=0.999048
.nodeset v(xdut.xcore.xota2.sp15)=0.999048
.nodeset v(xdut.xcore.xota2.sp2)=0.999074
.nodeset v(xdut.xcore.xota2.sp3)=0.99907
.nodeset v(xdut.xcore.xota2.sp4)=0.999067
.nodeset v(xdut.xcore.xota2.sp5)=0.999064
.nodeset v(xdut.xcore.xota2.sp6)=0.999061
.nodeset v(xdut.xcore.xota2.sp7)=0.999059
.nodeset v(xdut.xcore.xota2.sp8)=0.999056
.nodeset v(xdut.xcore.xota2.sp9)=0.999054
.nodeset v(xdut.xcore.xota2.tail)={1.759-0.000112866*nodeset_bit4-0.000174098*nodeset_bit5}
.nodeset v(xdut.xcore.xota2.xccn.1)={0.745265+0.000169182*nodeset_bit5}
.nodeset v(xdut.xcore.xota2.xccp.1)={0.745265+0.000169182*nodeset_bit5}
.nodeset v(xdut.xcore.xota2.xcsn.1)=0.999082
.nodeset v(xdut.xcore.xota2.xcsp.1)=0.999082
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
.nodeset v(xdut.xcore.xota2.zn)={0.745265+0.000169182*nodeset_bit5}
.nodeset v(xdut.xcore.xota2.zp)={0.745265+0.000169182*nodeset_bit5}
.nodeset v(xdut.xdac.b0)={1.29229+0.0124648*nodeset_bit0+0.000603023*nodeset_bit1+0.000603023*nodeset_bit2+0.000603025*nodeset_bit3+0.000603024*nodeset_bit4+0.000603025*nodeset_bit5}
.nodeset v(xdut.xdac.b1)={1.30955+0.000581973*nodeset_bit0+0.0124715*nodeset_bit1+0.000581973*nodeset_bit2+0.000581975*nodeset_bit3+0.000581974*nodeset_bit4+0.000581975*nodeset_bit5}
.nodeset v(xdut.xdac.b2)={1.32933+0.000572684*nodeset_bit0+0.000572684*nodeset_bit1+0.0125539*nodeset_bit2+0.000572686*nodeset_bit3+0.000572685*nodeset_bit4+0.000572686*nodeset_bit5}
.nodeset v(xdut.xdac.b3)={1.35304+0.000565291*nodeset_bit0+0.000565291*nodeset_bit1+0.000565291*nodeset_bit2+0.0127624*nodeset_bit3+0.000565292*nodeset_bit4+0.000565293*nodeset_bit5}
.nodeset v(xdut.xdac.b4)={1.38266+0.000542792*nodeset_bit0+0.000542792*nodeset_bit1+0.000542792*nodeset_bit2+0.000542795*nodeset_bit3+0.0132166*nodeset_bit4+0.000542795*nodeset_bit5}
.nodeset v(xdut.xdac.b5)={1.42094+0.00045163*nodeset_bit0+0.000451629*nodeset_bit1+0.000451629*nodeset_bit2+0.000451633*nodeset_bit3+0.000451631*nodeset_bit4+0.0142443*nodeset_bit5}
.nodeset v(xdut.xdac.dn0)={3.6-3.6*nodeset_bit0}
.nodeset v(xdut.xdac.dn1)={3.6-3.6*nodeset_bit1}
.nodeset v(xdut.xdac.dn2)={3.6-3.6*nodeset_bit2}
.nodeset v(xdut.xdac.dn3)={3.6-3.6*nodeset_bit3}
.nodeset v(xdut.xdac.dn4)={3.6-3.6*nodeset_bit4}
.nodeset v(xdut.xdac.dn5)={3.6-3.6*nodeset_bit5}
.nodeset v(xdut.xdac.nd0m)={0.122173+0.00114347*nodeset_bit0+0.00228692*nodeset_bit1+0.00457377*nodeset_bit2+0.00914738*nodeset_bit3+0.0182943*nodeset_bit4+0.0365875*nodeset_bit5}
.nodeset v(xdut.xdac.nd0s)={0.244346+0.00228695*nodeset_bit0+0.00457384*nodeset_bit1+0.00914755*nodeset_bit2+0.0182948*nodeset_bit3+0.0365887*nodeset_bit4+0.073175*nodeset_bit5}
.nodeset v(xdut.xdac.nd1m)={0.122173+0.00114347*nodeset_bit0+0.00228692*nodeset_bit1+0.00457377*nodeset_bit2+0.00914738*nodeset_bit3+0.0182943*nodeset_bit4+0.0365875*nodeset_bit5}
.nodeset v(xdut.xdac.nd1s)={0.244346+0.00228695*nodeset_bit0+0.00457384*nodeset_bit1+0.00914755*nodeset_bit2+0.0182948*nodeset_bit3+0.0365887*nodeset_bit4+0.073175*nodeset_bit5}
.nodeset v(xdut.xdac.nd2m)={0.122173+0.00114347*nodeset_bit0+0.00228692*nodeset_bit1+0.00457377*nodeset_bit2+0.00914738*nodeset_bit3+0.0182943*nodeset_bit4+0.0365875*nodeset_bit5}
.nodeset v(xdut.xdac.nd2s)={0.244346+0.00228695*nodeset_bit0+0.00457384*nodeset_bit1+0.00914755*nodeset_bit2+0.0182948*nodeset_bit3+0.0365887*nodeset_bit4+0.073175*nodeset_bit5}
.nodeset v(xdut.xdac.nd3m)={0.122173+0.00114347*nodeset_bit0+0.00228692*nodeset_bit1+0.00457377*nodeset_bit2+0.00914738*nodeset_bit3+0.0182943*nodeset_bit4+0.0365875*nodeset_bit5}
.nodeset v(xdut.xdac.nd3s)={0.244346+0.00228695*nodeset_bit0+0.00457384*nodeset_bit1+0.00914755*nodeset_bit2+0.0182948*nodeset_bit3+0.0365887*nodeset_bit4+0.073175*nodeset_bit5}
.nodeset v(xdut.xdac.nf0m)={0.122643+0.00114093*nodeset_bit0+0.00228436*nodeset_bit1+0.00457115*nodeset_bit2+0.00914445*nodeset_bit3+0.0182901*nodeset_bit4+0.0365786*nodeset_bit5}
.nodeset v(xdut.xdac.nf0s)={0.245287+0.00228186*nodeset_bit0+0.00456873*nodeset_bit1+0.00914231*nodeset_bit2+0.0182889*nodeset_bit3+0.0365803*nodeset_bit4+0.0731572*nodeset_bit5}
.nodeset v(xdut.xdac.nf1m)={0.122643+0.00114093*nodeset_bit0+0.00228436*nodeset_bit1+0.00457115*nodeset_bit2+0.00914445*nodeset_bit3+0.0182901*nodeset_bit4+0.0365786*nodeset_bit5}
.nodeset v(xdut.xdac.nf1s)={0.245287+0.00228186*nodeset_bit0+0.00456873*nodeset_bit1+0.00914231*nodeset_bit2+0.0182889*nodeset_bit3+0.0365803*nodeset_bit4+0.0731572*nodeset_bit5}
.nodeset v(xdut.xdac.nf2m)={0.122643+0.00114093*nodeset_bit0+0.00228436*nodeset_bit1+0.00457115*nodeset_bit2+0.00914445*nodeset_bit3+0.0182901*nodeset_bit4+0.0365786*nodeset_bit5}
.nodeset v(xdut.xdac.nf2s)={0.245287+0.00228186*nodeset_bit0+0.00456873*nodeset_bit1+0.00914231*nodeset_bit2+0.0182889*nodeset_bit3+0.0365803*nodeset_bit4+0.0731572*nodeset_bit5}
.nodeset v(xdut.xdac.nf3m)={0.122643+0.00114093*nodeset_bit0+0.00228436*nodeset_bit1+0.00457115*nodeset_bit2+0.00914445*nodeset_bit3+0.0182901*nodeset_bit4+0.0365786*nodeset_bit5}
.nodeset v(xdut.xdac.nf3s)={0.245287+0.00228186*nodeset_bit0+0.00456873*nodeset_bit1+0.00914231*nodeset_bit2+0.0182889*nodeset_bit3+0.0365803*nodeset_bit4+0.0731572*nodeset_bit5}
.nodeset v(xdut.xdac.ns1n0m)={0.122175+0.00113985*nodeset_bit0+0.0022817*nodeset_bit1+0.00456534*nodeset_bit2+0.00913242*nodeset_bit3+0.0182659*nodeset_bit4+0.0365306*nodeset_bit5}
.nodeset v(xdut.xdac.ns1n0s)={0.24435+0.00227969*nodeset_bit0+0.0045634*nodeset_bit1+0.00913069*nodeset_bit2+0.0182649*nodeset_bit3+0.0365319*nodeset_bit4+0.0730612*nodeset_bit5}
.nodeset v(xdut.xdac.ns1n1m)={0.122175+0.00113985*nodeset_bit0+0.0022817*nodeset_bit1+0.00456534*nodeset_bit2+0.00913242*nodeset_bit3+0.0182659*nodeset_bit4+0.0365306*nodeset_bit5}
.nodeset v(xdut.xdac.ns1n1s)={0.24435+0.00227969*nodeset_bit0+0.0045634*nodeset_bit1+0.00913069*nodeset_bit2+0.0182649*nodeset_bit3+0.0365319*nodeset_bit4+0.0730612*nodeset_bit5}
.nodeset v(xdut.xdac.ns1n2m)={0.122175+0.00113985*nodeset_bit0+0.0022817*nodeset_bit1+0.00456534*nodeset_bit2+0.00913242*nodeset_bit3+0.0182659*nodeset_bit4+0.0365306*nodeset_bit5}
.nodeset v(xdut.xdac.ns1n2s)={0.24435+0.00227969*nodeset_bit0+0.0045634*nodeset_bit1+0.00913069*nodeset_bit2+0.0182649*nodeset_bit3+0.0365319*nodeset_bit4+0.0730612*nodeset_bit5}
.nodeset v(xdut.xdac.ns1p0m)={0.122175+0.00113985*nodeset_bit0+0.0022817*nodeset_bit1+0.00456534*nodeset_bit2+0.00913242*nodeset_bit3+0.0182659*nodeset_bit4+0.0365306*nodeset_bit5}
.nodeset v(xdut.xdac.ns1p0s)={0.24435+0.00227969*nodeset_bit0+0.0045634*nodeset_bit1+0.00913069*nodeset_bit2+0.0182649*nodeset_bit3+0.0365319*nodeset_bit4+0.0730612*nodeset_bit5}
.nodeset v(xdut.xdac.ns1p1m)={0.122175+0.00113985*nodeset_bit0+0.0022817*nodeset_bit1+0.00456534*nodeset_bit2+0.00913242*nodeset_bit3+0.0182659*nodeset_bit4+0.0365306*nodeset_bit5}
.nodeset v(xdut.xdac.ns1p1s)={0.24435+0.00227969*nodeset_bit0+0.0045634*nodeset_bit1+0.00913069*nodeset_bit2+0.0182649*nodeset_bit3+0.0365319*nodeset_bit4+0.0730612*nodeset_bit5}
.nodeset v(xdut.xdac.ns1p2m)={0.122175+0.00113985*nodeset_bit0+0.0022817*nodeset_bit1+0.00456534*nodeset_bit2+0.00913242*nodeset_bit3+0.0182659*nodeset_bit4+0.0365306*nodeset_bit5}
.nodeset v(xdut.xdac.ns1p2s)={0.24435+0.00227969*nodeset_bit0+0.0045634*nodeset_bit1+0.00913069*nodeset_bit2+0.0182649*nodeset_bit3+0.0365319*nodeset_bit4+0.0730612*nodeset_bit5}
.nodeset v(xdut.xdac.ns2n0m)={0.122175+0.00113984*nodeset_bit0+0.0022817*nodeset_bit1+0.00456534*nodeset_bit2+0.00913241*nodeset_bit3+0.0182659*nodeset_bit4+0.0365306*nodeset_bit5}
.nodeset v(xdut.xdac.ns2n0s)={0.24435+0.00227969*nodeset_bit0+0.0045634*nodeset_bit1+0.00913068*nodeset_bit2+0.0182648*nodeset_bit3+0.0365318*nodeset_bit4+0.0730612*nodeset_bit5}
.nodeset v(xdut.xdac.ns2p0m)={0.122175+0.00113984*nodeset_bit0+0.0022817*nodeset_bit1+0.00456534*nodeset_bit2+0.00913241*nodeset_bit3+0.0182659*nodeset_bit4+0.0365306*nodeset_bit5}
.nodeset v(xdut.xdac.ns2p0s)={0.24435+0.00227969*nodeset_bit0+0.0045634*nodeset_bit1+0.00913068*nodeset_bit2+0.0182648*nodeset_bit3+0.0365318*nodeset_bit4+0.0730612*nodeset_bit5}
.nodeset v(xdut.xdac.pd0s)={3.51812-0.000760388*nodeset_bit0-0.00152161*nodeset_bit1-0.00304397*nodeset_bit2-0.00608849*nodeset_bit3-0.0121769*nodeset_bit4-0.0243521*nodeset_bit5}
.nodeset v(xdut.xdac.pd1s)={3.51812-0.000760388*nodeset_bit0-0.00152161*nodeset_bit1-0.00304397*nodeset_bit2-0.00608849*nodeset_bit3-0.0121769*nodeset_bit4-0.0243521*nodeset_bit5}
.nodeset v(xdut.xdac.pd2s)={3.51812-0.000760388*nodeset_bit0-0.00152161*nodeset_bit1-0.00304397*nodeset_bit2-0.00608849*nodeset_bit3-0.0121769*nodeset_bit4-0.0243521*nodeset_bit5}
.nodeset v(xdut.xdac.pd3s)={3.51812-0.000760388*nodeset_bit0-0.00152161*nodeset_bit1-0.00304397*nodeset_bit2-0.00608849*nodeset_bit3-0.0121769*nodeset_bit4-0.0243521*nodeset_bit5}
.nodeset v(xdut.xdac.pd4s)={3.51812-0.000760388*nodeset_bit0-0.00152161*nodeset_bit1-0.00304397*nodeset_bit2-0.00608849*nodeset_bit3-0.0121769*nodeset_bit4-0.0243521*nodeset_bit5}
.nodeset v(xdut.xdac.pd5s)={3.51812-0.000760388*nodeset_bit0-0.00152161*nodeset_bit1-0.00304397*nodeset_bit2-0.00608849*nodeset_bit3-0.0121769*nodeset_bit4-0.0243521*nodeset_bit5}
.nodeset v(xdut.xdac.pg)={2.8076-0.000994818*nodeset_bit0-0.00246877*nodeset_bit1-0.00540822*nodeset_bit2-0.0112547*nodeset_bit3-0.0228275*nodeset_bit4-0.0455551*nodeset_bit5}
.nodeset v(xdut.xdac.pm00s)={3.51799-0.000755459*nodeset_bit0-0.0015157*nodeset_bit1-0.00303607*nodeset_bit2-0.00607641*nodeset_bit3-0.0121557*nodeset_bit4-0.0243098*nodeset_bit5}
.nodeset v(xdut.xdac.pm01s)={3.51799-0.000755459*nodeset_bit0-0.0015157*nodeset_bit1-0.00303607*nodeset_bit2-0.00607641*nodeset_bit3-0.0121557*nodeset_bit4-0.0243098*nodeset_bit5}
.nodeset v(xdut.xdac.pm02s)={3.51799-0.000755459*nodeset_bit0-0.0015157*nodeset_bit1-0.00303607*nodeset_bit2-0.00607641*nodeset_bit3-0.0121557*nodeset_bit4-0.0243098*nodeset_bit5}
.nodeset v(xdut.xdac.pm03s)={3.51799-0.000755459*nodeset_bit0-0.0015157*nodeset_bit1-0.00303607*nodeset_bit2-0.00607641*nodeset_bit3-0.0121557*nodeset_bit4-0.0243098*nodeset_bit5}
.nodeset v(xdut.xdac.pm04s)={3.51799-0.000755459*nodeset_bit0-0.0015157*nodeset_bit1-0.00303607*nodeset_bit2-0.00607641*nodeset_bit3-0.0121557*nodeset_bit4-0.0243098*nodeset_bit5}
.nodeset v(xdut.xdac.pm05s)={3.51799-0.000755459*nodeset_bit0-0.0015157*nodeset_bit1-0.00303607*nodeset_bit2-0.00607641*nodeset_bit3-0.0121557*nodeset_bit4-0.0243098*nodeset_bit5}
.nodeset v(xdut.xdac.pm10s)={3.51799-0.000755459*nodeset_bit0-0.0015157*nodeset_bit1-0.00303607*nodeset_bit2-0.00607641*nodeset_bit3-0.0121557*nodeset_bit4-0.0243098*nodeset_bit5}
.nodeset v(xdut.xdac.pm11s)={3.51799-0.000755459*nodeset_bit0-0.0015157*nodeset_bit1-0.00303607*nodeset_bit2-0.00607641*nodeset_bit3-0.0121557*nodeset_bit4-0.0243098*nodeset_bit5}
.nodeset v(xdut.xdac.pm12s)={3.51799-0.000755459*nodeset_bit0-0.0015157*nodeset_bit1-0.00303607*nodeset_bit2-0.00607641*nodeset_bit3-0.0121557*nodeset_bit4-0.0243098*nodeset_bit5}
.nodeset v(xdut.xdac.pm13s)={3.51799-0.000755459*nodeset_bit0-0.0015157*nodeset_bit1-0.00303607*nodeset_bit2-0.00607641*nodeset_bit3-0.0121557*nodeset_bit4-0.0243098*nodeset_bit5}
.nodeset v(xdut.xdac.pm14s)={3.51799-0.000755459*nodeset_bit0-0.0015157*nodeset_bit1-0.00303607*nodeset_bit2-0.00607641*nodeset_bit3-0.0121557*nodeset_bit4-0.0243098*nodeset_bit5}
.nodeset v(xdut.xdac.pm15s)={3.51799-0.000755459*nodeset_bit0-0.0015157*nodeset_bit1-0.00303607*nodeset_bit2-0.00607641*nodeset_bit3-0.0121557*nodeset_bit4-0.0243098*nodeset_bit5}
.nodeset v(xdut.xdac.pm20s)={3.51799-0.000755461*nodeset_bit0-0.0015157*nodeset_bit1-0.00303607*nodeset_bit2-0.00607641*nodeset_bit3-0.0121557*nodeset_bit4-0.0243098*nodeset_bit5}
.nodeset v(xdut.xdac.pm21s)={3.51799-0.000755461*nodeset_bit0-0.0015157*nodeset_bit1-0.00303607*nodeset_bit2-0.00607641*nodeset_bit3-0.0121557*nodeset_bit4-0.0243098*nodeset_bit5}
.nodeset v(xdut.xdac.pm22s)={3.51799-0.000755461*nodeset_bit0-0.0015157*nodeset_bit1-0.00303607*nodeset_bit2-0.00607641*nodeset_bit3-0.0121557*nodeset_bit4-0.0243098*nodeset_bit5}
.nodeset v(xdut.xdac.pm23s)={3.51799-0.000755461*nodeset_bit0-0.0015157*nodeset_bit1-0.00303607*nodeset_bit2-0.00607641*nodeset_bit3-0.0121557*nodeset_bit4-0.0243098*nodeset_bit5}
.nodeset v(xdut.xdac.pm24s)={3.51799-0.000755461*nodeset_bit0-0.0015157*nodeset_bit1-0.00303607*nodeset_bit2-0.00607641*nodeset_bit3-0.0121557*nodeset_bit4-0.0243098*nodeset_bit5}
.nodeset v(xdut.xdac.pm25s)={3.51799-0.000755461*nodeset_bit0-0.0015157*nodeset_bit1-0.00303607*nodeset_bit2-0.00607641*nodeset_bit3-0.0121557*nodeset_bit4-0.0243098*nodeset_bit5}
.nodeset v(xdut.xdac.pm30s)={3.51799-0.000755461*nodeset_bit0-0.0015157*nodeset_bit1-0.00303607*nodeset_bit2-0.00607641*nodeset_bit3-0.0121557*nodeset_bit4-0.0243098*nodeset_bit5}
.nodeset v(xdut.xdac.pm31s)={3.51799-0.000755461*nodeset_bit0-0.0015157*nodeset_bit1-0.00303607*nodeset_bit2-0.00607641*nodeset_bit3-0.0121557*nodeset_bit4-0.0243098*nodeset_bit5}
.nodeset v(xdut.xdac.pm32s)={3.51799-0.000755461*nodeset_bit0-0.0015157*nodeset_bit1-0.00303607*nodeset_bit2-0.00607641*nodeset_bit3-0.0121557*nodeset_bit4-0.0243098*nodeset_bit5}
.nodeset v(xdut.xdac.pm33s)={3.51799-0.000755461*nodeset_bit0-0.0015157*nodeset_bit1-0.00303607*nodeset_bit2-0.00607641*nodeset_bit3-0.0121557*nodeset_bit4-0.0243098*nodeset_bit5}
.nodeset v(xdut.xdac.pm34s)={3.51799-0.000755461*nodeset_bit0-0.0015157*nodeset_bit1-0.00303607*nodeset_bit2-0.00607641*nodeset_bit3-0.0121557*nodeset_bit4-0.0243098*nodeset_bit5}
.nodeset v(xdut.xdac.pm35s)={3.51799-0.000755461*nodeset_bit0-0.0015157*nodeset_bit1-0.00303607*nodeset_bit2-0.00607641*nodeset_bit3-0.0121557*nodeset_bit4-0.0243098*nodeset_bit5}
.nodeset v(xdut.xdac.sum)={0.99953+0.00274662*nodeset_bit0+0.00635661*nodeset_bit1+0.0135622*nodeset_bit2+0.0279178*nodeset_bit3+0.0564205*nodeset_bit4+0.112683*nodeset_bit5}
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
.nodeset v(xdut.xinject.dump)=0.286706
.nodeset v(xdut.xinject.nb1[0])=5.84059e-11
.nodeset v(xdut.xinject.nb1[1])=5.84059e-11
.nodeset v(xdut.xinject.nb1[2])=5.84059e-11
.nodeset v(xdut.xinject.nb1[3])=5.84059e-11
.nodeset v(xdut.xinject.nb1[4])=5.84059e-11
.nodeset v(xdut.xinject.nb1[5])=5.84059e-11
.nodeset v(xdut.xinject.nb1[6])=5.84059e-11
.nodeset v(xdut.xinject.nb1[7])=5.84059e-11
.nodeset v(xdut.xinject.nb2[0])=1.30182e-13
.nodeset v(xdut.xinject.nb2[1])=1.30182e-13
.nodeset v(xdut.xinject.nb2[2])=1.30182e-13
.nodeset v(xdut.xinject.nb2[3])=1.30182e-13
.nodeset v(xdut.xinject.nb2[4])=1.30182e-13
.nodeset v(xdut.xinject.nb2[5])=1.30182e-13
.nodeset v(xdut.xinject.nb2[6])=1.30182e-13
.nodeset v(xdut.xinject.nb2[7])=1.30182e-13
.nodeset v(xdut.xinject.ng)=2.62035e-08
.nodeset v(xdut.xinject.nh1[0])=0.000309659
.nodeset v(xdut.xinject.nh1[1])=0.000309659
.nodeset v(xdut.xinject.nh1[2])=0.000309659
.nodeset v(xdut.xinject.nh1[3])=0.000309659
.nodeset v(xdut.xinject.nh1[4])=0.000309659
.nodeset v(xdut.xinject.nh1[5])=0.000309659
.nodeset v(xdut.xinject.nh1[6])=0.000309659
.nodeset v(xdut.xinject.nh1[7])=0.000309659
.nodeset v(xdut.xinject.nh1[8])=0.000309659
.nodeset v(xdut.xinject.nh2[0])=6.8728e-07
.nodeset v(xdut.xinject.nh2[1])=6.8728e-07
.nodeset v(xdut.xinject.nh2[2])=6.8728e-07
.nodeset v(xdut.xinject.nh2[3])=6.8728e-07
.nodeset v(xdut.xinject.nh2[4])=6.8728e-07
.nodeset v(xdut.xinject.nh2[5])=6.8728e-07
.nodeset v(xdut.xinject.nh2[6])=6.8728e-07
.nodeset v(xdut.xinject.nh2[7])=6.8728e-07
.nodeset v(xdut.xinject.nh2[8])=6.8728e-07
.nodeset v(xdut.xinject.nk1[0])=0.0206879
.nodeset v(xdut.xinject.nk1[1])=0.0206879
.nodeset v(xdut.xinject.nk2[0])=0.00765389
.nodeset v(xdut.xinject.nk2[1])=0.00765389
.nodeset v(xdut.xinject.nl1[0])=0.00101929
.nodeset v(xdut.xinject.nl1[1])=0.00101929
.nodeset v(xdut.xinject.nl1[2])=0.00101929
.nodeset v(xdut.xinject.nl1[3])=0.00101929
.nodeset v(xdut.xinject.nl1[4])=0.00101929
.nodeset v(xdut.xinject.nl1[5])=0.00101929
.nodeset v(xdut.xinject.nl1[6])=0.00101929
.nodeset v(xdut.xinject.nl2[0])=2.24059e-06
.nodeset v(xdut.xinject.nl2[1])=2.24059e-06
.nodeset v(xdut.xinject.nl2[2])=2.24059e-06
.nodeset v(xdut.xinject.nl2[3])=2.24059e-06
.nodeset v(xdut.xinject.nl2[4])=2.24059e-06
.nodeset v(xdut.xinject.nl2[5])=2.24059e-06
.nodeset v(xdut.xinject.nl2[6])=2.24059e-06
.nodeset v(xdut.xinject.nsh)=0.286706
.nodeset v(xdut.xinject.nsl)={0.999727-0.000111397*nodeset_bit4-0.000171838*nodeset_bit5}
.nodeset v(xdut.xinject.nz)=0.286706
.nodeset v(xdut.xinject.pd[0])=0.826075
.nodeset v(xdut.xinject.pd[10])=0.826075
.nodeset v(xdut.xinject.pd[11])=0.826075
.nodeset v(xdut.xinject.pd[12])=0.826075
.nodeset v(xdut.xinject.pd[1])=0.826075
.nodeset v(xdut.xinject.pd[2])=0.826075
.nodeset v(xdut.xinject.pd[3])=0.826075
.nodeset v(xdut.xinject.pd[4])=0.826075
.nodeset v(xdut.xinject.pd[5])=0.826075
.nodeset v(xdut.xinject.pd[6])=0.826075
.nodeset v(xdut.xinject.pd[7])=0.826075
.nodeset v(xdut.xinject.pd[8])=0.826075
.nodeset v(xdut.xinject.pd[9])=0.826075
.nodeset v(xdut.xinject.pg)=3.6
.nodeset v(xdut.xinject.ph[0])=0.825329
.nodeset v(xdut.xinject.ph[1])=0.825329
.nodeset v(xdut.xinject.ph[2])=0.825329
.nodeset v(xdut.xinject.ph[3])=0.825329
.nodeset v(xdut.xinject.ph[4])=0.825329
.nodeset v(xdut.xinject.ph[5])=0.825329
.nodeset v(xdut.xinject.ph[6])=0.825329
.nodeset v(xdut.xinject.ph[7])=0.825329
.nodeset v(xdut.xinject.ph[8])=0.825329
.nodeset v(xdut.xinject.pk[0])=0.825091
.nodeset v(xdut.xinject.pk[1])=0.825091
.nodeset v(xdut.xinject.pl[0])=0.825326
.nodeset v(xdut.xinject.pl[1])=0.825326
.nodeset v(xdut.xinject.pl[2])=0.825326
.nodeset v(xdut.xinject.pl[3])=0.825326
.nodeset v(xdut.xinject.pl[4])=0.825326
.nodeset v(xdut.xinject.pl[5])=0.825326
.nodeset v(xdut.xinject.pl[6])=0.825326
.nodeset v(xdut.xinject.psh)=1.09042
.nodeset v(xdut.xinject.psl)=1.07869
.nodeset v(xdut.xinject.pt[0])=0.825006
.nodeset v(xdut.xinject.pt[1])=0.825006
.nodeset v(xdut.xinject.pt[2])=0.825006
.nodeset v(xdut.xinject.pt[3])=0.825006
.nodeset v(xdut.xinject.pt[4])=0.825006
.nodeset v(xdut.xinject.pt[5])=0.825006
.nodeset v(xdut.xinject.pt[6])=0.825006
.nodeset v(xdut.xinject.pt[7])=0.825006
.nodeset v(xdut.xinject.pz)=0.747104
.nodeset v(xdut.xshift0.a)={3.59998-3.59453*nodeset_bit0}
.nodeset v(xdut.xshift0.xrpu.dt)=0
.nodeset v(xdut.xshift1.a)={3.59998-3.59453*nodeset_bit1}
.nodeset v(xdut.xshift1.xrpu.dt)=0
.nodeset v(xdut.xshift2.a)={3.59998-3.59453*nodeset_bit2}
.nodeset v(xdut.xshift2.xrpu.dt)=0
.nodeset v(xdut.xshift3.a)={3.59998-3.59453*nodeset_bit3}
.nodeset v(xdut.xshift3.xrpu.dt)=0
.nodeset v(xdut.xshift4.a)={3.59998-3.59453*nodeset_bit4}
.nodeset v(xdut.xshift4.xrpu.dt)=0
.nodeset v(xdut.xshift5.a)={3.59998-3.59453*nodeset_bit5}
.nodeset v(xdut.xshift5.xrpu.dt)=0
.nodeset v(xdut.xshiftcd.a)=3.6
.nodeset v(xdut.xshiftcd.b)=5.24678e-10
.nodeset v(xdut.xshiftcd.in_b)=1.32
.nodeset v(xdut.xshiftce.a)=3.6
.nodeset v(xdut.xshiftce.b)=5.24678e-10
.nodeset v(xdut.xshiftce.in_b)=1.32
.nodeset v(xdut.xshiftcs.a)=3.6
.nodeset v(xdut.xshiftcs.b)=5.24678e-10
.nodeset v(xdut.xshiftcs.in_b)=1.32
.nodeset v(xdut.xshiften.a)=3.6
.nodeset v(xdut.xshiften.b)=5.24678e-10
.nodeset v(xdut.xshiften.in_b)=1.32
.nodeset v(xdut.xshifthn.a)=3.6
.nodeset v(xdut.xshifthn.b)=5.24678e-10
.nodeset v(xdut.xshifthn.in_b)=1.32
.nodeset v(xdut.xshifthp.a)=3.6
.nodeset v(xdut.xshifthp.b)=5.24678e-10
.nodeset v(xdut.xshifthp.in_b)=1.32
.nodeset v(xdut.xshiftl.a)=3.6
.nodeset v(xdut.xshiftl.b)=5.24678e-10
.nodeset v(xdut.xshiftl.in_b)=1.32
.nodeset v(xdut.xshiftout.mid)=3.6
.nodeset v(xdut.y1n)=0.999084
.nodeset v(xdut.y1p)=0.999084
