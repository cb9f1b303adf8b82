* ss_hot: nodesets fitted on the code bits, typed by tools/nodesets.py
.param nodeset_bit0={floor(code/1)-2*floor(code/2)}
.param nodeset_bit1={floor(code/2)-2*floor(code/4)}
.param nodeset_bit2={floor(code/4)-2*floor(code/8)}
.param nodeset_bit3={floor(code/8)-2*floor(code/16)}
.param nodeset_bit4={floor(code/16)-2*floor(code/32)}
.param nodeset_bit5={floor(code/32)-2*floor(code/64)}
.nodeset v(inn)=1.00002
.nodeset v(inp)=1.00002
.nodeset v(iref)=1.37107
.nodeset v(outn)=0.997067
.nodeset v(outp)=0.997061
.nodeset v(xdut.cd)=8.66854e-08
.nodeset v(xdut.cd_b)=3
.nodeset v(xdut.cen)=8.66854e-08
.nodeset v(xdut.cen_b)=3
.nodeset v(xdut.cmp)=8.31266e-08
.nodeset v(xdut.cmp_b)=3
.nodeset v(xdut.cs)=8.66854e-08
.nodeset v(xdut.cs_b)=3
.nodeset v(xdut.d0)={8.66994e-08+3*nodeset_bit0}
.nodeset v(xdut.d1)={8.66994e-08+3*nodeset_bit1}
.nodeset v(xdut.d2)={8.66995e-08+3*nodeset_bit2}
.nodeset v(xdut.d3)={8.66995e-08+3*nodeset_bit3}
.nodeset v(xdut.d4)={8.66994e-08+3*nodeset_bit4}
.nodeset v(xdut.d5)={8.66994e-08+3*nodeset_bit5}
.nodeset v(xdut.ib1)=1.91535
.nodeset v(xdut.ib2)=1.91535
.nodeset v(xdut.icmp)=1.3971e-06
.nodeset v(xdut.iped)=1.65101
.nodeset v(xdut.itone)=2.3263e-07
.nodeset v(xdut.iu)=2.11497
.nodeset v(xdut.m0)={2.01795+0.00752302*nodeset_bit0+0.015182*nodeset_bit1+0.0304993*nodeset_bit2+0.0611319*nodeset_bit3+0.122384*nodeset_bit4+0.244807*nodeset_bit5}
.nodeset v(xdut.m1)={2.01795+0.00752318*nodeset_bit0+0.0151821*nodeset_bit1+0.0304993*nodeset_bit2+0.0611317*nodeset_bit3+0.122384*nodeset_bit4+0.244807*nodeset_bit5}
.nodeset v(xdut.m2)={2.017+0.00752482*nodeset_bit0+0.0151836*nodeset_bit1+0.0305007*nodeset_bit2+0.0611329*nodeset_bit3+0.122385*nodeset_bit4+0.24481*nodeset_bit5}
.nodeset v(xdut.m3)={2.017+0.00752482*nodeset_bit0+0.0151836*nodeset_bit1+0.0305007*nodeset_bit2+0.0611329*nodeset_bit3+0.122385*nodeset_bit4+0.24481*nodeset_bit5}
.nodeset v(xdut.ten)=8.66854e-08
.nodeset v(xdut.ten_b)=3
.nodeset v(xdut.thn)=8.66854e-08
.nodeset v(xdut.thn_b)=3
.nodeset v(xdut.thp)=8.66854e-08
.nodeset v(xdut.thp_b)=3
.nodeset v(xdut.tl)=8.66854e-08
.nodeset v(xdut.tl_b)=3
.nodeset v(xdut.vci)=1
.nodeset v(xdut.x1n)={0.998546-0.000136911*nodeset_bit4-0.000233168*nodeset_bit5}
.nodeset v(xdut.x1p)={0.998546-0.000136911*nodeset_bit4-0.000233168*nodeset_bit5}
.nodeset v(xdut.x2n)={0.99763-0.000145887*nodeset_bit4-0.000248128*nodeset_bit5}
.nodeset v(xdut.x2p)={0.99763-0.000145887*nodeset_bit4-0.000248128*nodeset_bit5}
.nodeset v(xdut.xbias.bn1)=0.257366
.nodeset v(xdut.xbias.bn2)=0.171577
.nodeset v(xdut.xbias.bn3)=0.0857886
.nodeset v(xdut.xbias.bn_s)=0.343155
.nodeset v(xdut.xbias.cm)=1.00099
.nodeset v(xdut.xbias.ib1_m)=0.18556
.nodeset v(xdut.xbias.ib1_s)=0.37112
.nodeset v(xdut.xbias.ib2_m)=0.18556
.nodeset v(xdut.xbias.ib2_s)=0.37112
.nodeset v(xdut.xbias.icmp_m)=6.10995e-07
.nodeset v(xdut.xbias.icmp_s)=1.22199e-06
.nodeset v(xdut.xbias.itone_m)=1.01736e-07
.nodeset v(xdut.xbias.itone_s)=2.03473e-07
.nodeset v(xdut.xbias.n1_s)=0.480428
.nodeset v(xdut.xbias.n1s1)=0.240214
.nodeset v(xdut.xbias.n2_s)=0.480755
.nodeset v(xdut.xbias.n2s1)=0.240377
.nodeset v(xdut.xbias.p2_s)=2.51956
.nodeset v(xdut.xbias.p2s1)=2.75978
.nodeset v(xdut.xbias.p_copy)=1.47751
.nodeset v(xdut.xbias.p_d1)=2.17227
.nodeset v(xdut.xbias.p_gate)=1.53169
.nodeset v(xdut.xbias.p_s)=2.51998
.nodeset v(xdut.xbias.p_tail)=1.10153
.nodeset v(xdut.xbias.p_top)=1.96102
.nodeset v(xdut.xbias.pb)=2.0829
.nodeset v(xdut.xbias.ps1)=2.75999
.nodeset v(xdut.xbias.pt1)=0.361851
.nodeset v(xdut.xbias.pt2)=0.310157
.nodeset v(xdut.xbias.pt3)=0.258464
.nodeset v(xdut.xbias.pt4)=0.206771
.nodeset v(xdut.xbias.pt5)=0.155079
.nodeset v(xdut.xbias.pt6)=0.103386
.nodeset v(xdut.xbias.pt7)=0.0516928
.nodeset v(xdut.xbias.pt_s)=0.413544
.nodeset v(xdut.xbias.ref_m)=0.18516
.nodeset v(xdut.xbias.ref_s)=0.37032
.nodeset v(xdut.xbias.rep_g)=1.96415
.nodeset v(xdut.xbias.rep_m)=1.05408
.nodeset v(xdut.xbias.rq1)=1.72101
.nodeset v(xdut.xbias.rq2)=1.48101
.nodeset v(xdut.xbias.rq3)=1.241
.nodeset v(xdut.xbias.ru1)=0.307461
.nodeset v(xdut.xbias.ru2)=0.245969
.nodeset v(xdut.xbias.ru3)=0.184476
.nodeset v(xdut.xbias.ru4)=0.122984
.nodeset v(xdut.xbias.ru5)=0.0614921
.nodeset v(xdut.xbias.s_d1)=0.625897
.nodeset v(xdut.xbias.s_gate)=0.399917
.nodeset v(xdut.xbias.s_tail)=1.64101
.nodeset v(xdut.xbias.u_d1)=0.62486
.nodeset v(xdut.xbias.u_fb)=0.368953
.nodeset v(xdut.xbias.u_gate)=1.02945
.nodeset v(xdut.xbias.u_tail)=1.60777
.nodeset v(xdut.xbias.xcp.1)=3
.nodeset v(xdut.xbias.xcs.1)=0.399917
.nodeset v(xdut.xbias.xcu.1)=1.02945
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
.nodeset v(xdut.xcompar.bias)=3
.nodeset v(xdut.xcompar.common)=3
.nodeset v(xdut.xcompar.common_b)=1.79979e-07
.nodeset v(xdut.xcompar.delayed)=9.02243e-08
.nodeset v(xdut.xcompar.early)=3
.nodeset v(xdut.xcompar.g1n)=0.0669606
.nodeset v(xdut.xcompar.g1p)=0.0669606
.nodeset v(xdut.xcompar.g2n)=0.0669606
.nodeset v(xdut.xcompar.g2p)=0.0669606
.nodeset v(xdut.xcompar.g3n)=0.0669606
.nodeset v(xdut.xcompar.g3p)=0.0669606
.nodeset v(xdut.xcompar.idle)=3
.nodeset v(xdut.xcompar.latchn)=5.44448e-08
.nodeset v(xdut.xcompar.latchp)=5.44448e-08
.nodeset v(xdut.xcompar.ltail)=0.101849
.nodeset v(xdut.xcompar.net1)=3
.nodeset v(xdut.xcompar.net2)=2.96644
.nodeset v(xdut.xcompar.net3)=3
.nodeset v(xdut.xcompar.net4)=2.42356
.nodeset v(xdut.xcompar.net5)=8.99893e-08
.nodeset v(xdut.xcompar.net6)=0.0478004
.nodeset v(xdut.xcompar.o1n)=3.03547e-06
.nodeset v(xdut.xcompar.o1p)=3.03547e-06
.nodeset v(xdut.xcompar.o2n)=2.99687e-06
.nodeset v(xdut.xcompar.o2p)=2.99687e-06
.nodeset v(xdut.xcompar.q)=4.88521e-08
.nodeset v(xdut.xcompar.q_b)=3
.nodeset v(xdut.xcompar.reset)=3
.nodeset v(xdut.xcompar.strobe)=9.02243e-08
.nodeset v(xdut.xcompar.tail1)=0.0184325
.nodeset v(xdut.xcompar.tail2)=0.0600944
.nodeset v(xdut.xcompar.timer)=3.78008e-08
.nodeset v(xdut.xcompar.trackn)=2.85301
.nodeset v(xdut.xcompar.trackp)=2.85301
.nodeset v(xdut.xcompar.vref)=0.0669606
.nodeset v(xdut.xcompar.xcc2n.1)=0.0669606
.nodeset v(xdut.xcompar.xcc2p.1)=0.0669606
.nodeset v(xdut.xcompar.xcc3n.1)=0.0669606
.nodeset v(xdut.xcompar.xcc3p.1)=0.0669606
.nodeset v(xdut.xcompar.xcdelay.1)=9.02243e-08
.nodeset v(xdut.xcompar.xcref.1)=0.0669606
.nodeset v(xdut.xcompar.xcsn.1)=0.0669606
.nodeset v(xdut.xcompar.xcsp.1)=0.0669606
.nodeset v(xdut.xcompar.xctimer.1)=3.78008e-08
.nodeset v(xdut.xcompar.xn)=1.92504e-07
.nodeset v(xdut.xcompar.xp)=1.92504e-07
.nodeset v(xdut.xcompar.xr1n.dt)=0
.nodeset v(xdut.xcompar.xr1p.dt)=0
.nodeset v(xdut.xcompar.xr2n.dt)=0
.nodeset v(xdut.xcompar.xr2p.dt)=0
.nodeset v(xdut.xcompar.xrdelay.dt)=0
.nodeset v(xdut.xcompar.zero)=3
.nodeset v(xdut.xcore.xc1n1.1)={0.998546-0.000136911*nodeset_bit4-0.000233168*nodeset_bit5}
.nodeset v(xdut.xcore.xc1n2.1)={0.998546-0.000136911*nodeset_bit4-0.000233168*nodeset_bit5}
.nodeset v(xdut.xcore.xc1n3.1)={0.998546-0.000136911*nodeset_bit4-0.000233168*nodeset_bit5}
.nodeset v(xdut.xcore.xc1n4.1)={0.998546-0.000136911*nodeset_bit4-0.000233168*nodeset_bit5}
.nodeset v(xdut.xcore.xc1p1.1)={0.998546-0.000136911*nodeset_bit4-0.000233168*nodeset_bit5}
.nodeset v(xdut.xcore.xc1p2.1)={0.998546-0.000136911*nodeset_bit4-0.000233168*nodeset_bit5}
.nodeset v(xdut.xcore.xc1p3.1)={0.998546-0.000136911*nodeset_bit4-0.000233168*nodeset_bit5}
.nodeset v(xdut.xcore.xc1p4.1)={0.998546-0.000136911*nodeset_bit4-0.000233168*nodeset_bit5}
.nodeset v(xdut.xcore.xc2n1.1)={0.99763-0.000145887*nodeset_bit4-0.000248128*nodeset_bit5}
.nodeset v(xdut.xcore.xc2n2.1)={0.99763-0.000145887*nodeset_bit4-0.000248128*nodeset_bit5}
.nodeset v(xdut.xcore.xc2n3.1)={0.99763-0.000145887*nodeset_bit4-0.000248128*nodeset_bit5}
.nodeset v(xdut.xcore.xc2n4.1)={0.99763-0.000145887*nodeset_bit4-0.000248128*nodeset_bit5}
.nodeset v(xdut.xcore.xc2n5.1)={0.99763-0.000145887*nodeset_bit4-0.000248128*nodeset_bit5}
.nodeset v(xdut.xcore.xc2n6.1)={0.99763-0.000145887*nodeset_bit4-0.000248128*nodeset_bit5}
.nodeset v(xdut.xcore.xc2n7.1)={0.99763-0.000145887*nodeset_bit4-0.000248128*nodeset_bit5}
.nodeset v(xdut.xcore.xc2n8.1)={0.99763-0.000145887*nodeset_bit4-0.000248128*nodeset_bit5}
.nodeset v(xdut.xcore.xc2p1.1)={0.99763-0.000145887*nodeset_bit4-0.000248128*nodeset_bit5}
.nodeset v(xdut.xcore.xc2p2.1)={0.99763-0.000145887*nodeset_bit4-0.000248128*nodeset_bit5}
.nodeset v(xdut.xcore.xc2p3.1)={0.99763-0.000145887*nodeset_bit4-0.000248128*nodeset_bit5}
.nodeset v(xdut.xcore.xc2p4.1)={0.99763-0.000145887*nodeset_bit4-0.000248128*nodeset_bit5}
.nodeset v(xdut.xcore.xc2p5.1)={0.99763-0.000145887*nodeset_bit4-0.000248128*nodeset_bit5}
.nodeset v(xdut.xcore.xc2p6.1)={0.99763-0.000145887*nodeset_bit4-0.000248128*nodeset_bit5}
.nodeset v(xdut.xcore.xc2p7.1)={0.99763-0.000145887*nodeset_bit4-0.000248128*nodeset_bit5}
.nodeset v(xdut.xcore.xc2p8.1)={0.99763-0.000145887*nodeset_bit4-0.000248128*nodeset_bit5}
.nodeset v(xdut.xcore.xota1.cm)=0.99708
.nodeset v(xdut.xcore.xota1.cmfb)=1.35346
.nodeset v(xdut.xcore.xota1.cref)=1.34638
.nodeset v(xdut.xcore.xota1.ctail)=1.85185
.nodeset v(xdut.xcore.xota1.d1n)={0.749404+0.000114394*nodeset_bit2+0.000230723*nodeset_bit3+0.000463098*nodeset_bit4+0.000926507*nodeset_bit5}
.nodeset v(xdut.xcore.xota1.d1p)={0.749404+0.000114394*nodeset_bit2+0.000230723*nodeset_bit3+0.000463098*nodeset_bit4+0.000926507*nodeset_bit5}
.nodeset v(xdut.xcore.xota1.sn1)=0.997092
.nodeset v(xdut.xcore.xota1.sn10)=0.997082
.nodeset v(xdut.xcore.xota1.sn11)=0.997081
.nodeset v(xdut.xcore.xota1.sn12)=0.997081
.nodeset v(xdut.xcore.xota1.sn13)=0.997081
.nodeset v(xdut.xcore.xota1.sn14)=0.99708
.nodeset v(xdut.xcore.xota1.sn15)=0.99708
.nodeset v(xdut.xcore.xota1.sn2)=0.997091
.nodeset v(xdut.xcore.xota1.sn3)=0.997089
.nodeset v(xdut.xcore.xota1.sn4)=0.997088
.nodeset v(xdut.xcore.xota1.sn5)=0.997087
.nodeset v(xdut.xcore.xota1.sn6)=0.997086
.nodeset v(xdut.xcore.xota1.sn7)=0.997085
.nodeset v(xdut.xcore.xota1.sn8)=0.997084
.nodeset v(xdut.xcore.xota1.sn9)=0.997083
.nodeset v(xdut.xcore.xota1.sp1)=0.997092
.nodeset v(xdut.xcore.xota1.sp10)=0.997082
.nodeset v(xdut.xcore.xota1.sp11)=0.997081
.nodeset v(xdut.xcore.xota1.sp12)=0.997081
.nodeset v(xdut.xcore.xota1.sp13)=0.997081
.nodeset v(xdut.xcore.xota1.sp14)=0.99708
.nodeset v(xdut.xcore.xota1.sp15)=0.99708
.nodeset v(xdut.xcore.xota1.sp2)=0.997091
.nodeset v(xdut.xcore.xota1.sp3)=0.997089
.nodeset v(xdut.xcore.xota1.sp4)=0.997088
.nodeset v(xdut.xcore.xota1.sp5)=0.997087
.nodeset v(xdut.xcore.xota1.sp6)=0.997086
.nodeset v(xdut.xcore.xota1.sp7)=0.997085
.nodeset v(xdut.xcore.xota1.sp8)=0.997084
.nodeset v(xdut.xcore.xota1.sp9)=0.997083
.nodeset v(xdut.xcore.xota1.tail)={1.68911-0.000136381*nodeset_bit4-0.000232158*nodeset_bit5}
.nodeset v(xdut.xcore.xota1.xccn.1)={0.749404+0.000114394*nodeset_bit2+0.000230723*nodeset_bit3+0.000463098*nodeset_bit4+0.000926507*nodeset_bit5}
.nodeset v(xdut.xcore.xota1.xccp.1)={0.749404+0.000114394*nodeset_bit2+0.000230723*nodeset_bit3+0.000463098*nodeset_bit4+0.000926507*nodeset_bit5}
.nodeset v(xdut.xcore.xota1.xcsn.1)=0.997094
.nodeset v(xdut.xcore.xota1.xcsp.1)=0.997094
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
.nodeset v(xdut.xcore.xota1.zn)={0.749404+0.000114394*nodeset_bit2+0.000230723*nodeset_bit3+0.000463098*nodeset_bit4+0.000926507*nodeset_bit5}
.nodeset v(xdut.xcore.xota1.zp)={0.749404+0.000114394*nodeset_bit2+0.000230723*nodeset_bit3+0.000463098*nodeset_bit4+0.000926507*nodeset_bit5}
.nodeset v(xdut.xcore.xota2.cm)=0.99705
.nodeset v(xdut.xcore.xota2.cmfb)=1.3535
.nodeset v(xdut.xcore.xota2.cref)=1.34635
.nodeset v(xdut.xcore.xota2.ctail)=1.85184
.nodeset v(xdut.xcore.xota2.d1n)={0.747472+0.000118636*nodeset_bit3+0.000237819*nodeset_bit4+0.000475914*nodeset_bit5}
.nodeset v(xdut.xcore.xota2.d1p)={0.747472+0.000118645*nodeset_bit3+0.000237841*nodeset_bit4+0.000475952*nodeset_bit5}
.nodeset v(xdut.xcore.xota2.sn1)=0.997065
.nodeset v(xdut.xcore.xota2.sn10)=0.997053
.nodeset v(xdut.xcore.xota2.sn11)=0.997052
.nodeset v(xdut.xcore.xota2.sn12)=0.997052
.nodeset v(xdut.xcore.xota2.sn13)=0.997051
.nodeset v(xdut.xcore.xota2.sn14)=0.997051
.nodeset v(xdut.xcore.xota2.sn15)=0.99705
.nodeset v(xdut.xcore.xota2.sn2)=0.997063
.nodeset v(xdut.xcore.xota2.sn3)=0.997062
.nodeset v(xdut.xcore.xota2.sn4)=0.99706
.nodeset v(xdut.xcore.xota2.sn5)=0.997059
.nodeset v(xdut.xcore.xota2.sn6)=0.997057
.nodeset v(xdut.xcore.xota2.sn7)=0.997056
.nodeset v(xdut.xcore.xota2.sn8)=0.997055
.nodeset v(xdut.xcore.xota2.sn9)=0.997054
.nodeset v(xdut.xcore.xota2.sp1)=0.997059
.nodeset v(xdut.xcore.xota2.sp10)=0.997051
.nodeset v(xdut.xcore.xota2.sp11)=0.99705
.nodeset v(xdut.xcore.xota2.sp12)=0.99705
.nodeset v(xdut.xcore.xota2.sp13)=0.99705
.nodeset v(xdut.xcore.xota2.sp14)=0.99705
.nodeset v(xdut.xcore.xota2.sp15)=0.99705
.nodeset v(xdut.xcore.xota2.sp2)=0.997058
.nodeset v(xdut.xcore.xota2.sp3)=0.997057
.nodeset v(xdut.xcore.xota2.sp4)=0.997056
.nodeset v(xdut.xcore.xota2.sp5)=0.997055
.nodeset v(xdut.xcore.xota2.sp6)=0.997054
.nodeset v(xdut.xcore.xota2.sp7)=0.997053
.nodeset v(xdut.xcore.xota2.sp8)=0.997052
.nodeset v(xdut.xcore.xota2.sp9)=0.997051
.nodeset v(xdut.xcore.xota2.tail)={1.6882-0.00014552*nodeset_bit4-0.000247449*nodeset_bit5}
.nodeset v(xdut.xcore.xota2.xccn.1)={0.747472+0.000118645*nodeset_bit3+0.000237841*nodeset_bit4+0.000475952*nodeset_bit5}
.nodeset v(xdut.xcore.xota2.xccp.1)={0.747472+0.000118636*nodeset_bit3+0.000237819*nodeset_bit4+0.000475914*nodeset_bit5}
.nodeset v(xdut.xcore.xota2.xcsn.1)=0.997067
.nodeset v(xdut.xcore.xota2.xcsp.1)=0.997061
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
.nodeset v(xdut.xcore.xota2.zn)={0.747472+0.000118645*nodeset_bit3+0.000237841*nodeset_bit4+0.000475952*nodeset_bit5}
.nodeset v(xdut.xcore.xota2.zp)={0.747472+0.000118636*nodeset_bit3+0.000237819*nodeset_bit4+0.000475914*nodeset_bit5}
.nodeset v(xdut.xdac.b0)={1.16908+0.0399313*nodeset_bit0+0.0245759*nodeset_bit1+0.0245759*nodeset_bit2+0.0245759*nodeset_bit3+0.0245759*nodeset_bit4+0.0245759*nodeset_bit5}
.nodeset v(xdut.xdac.b1)={1.2023+0.0203095*nodeset_bit0+0.0348192*nodeset_bit1+0.0203095*nodeset_bit2+0.0203095*nodeset_bit3+0.0203095*nodeset_bit4+0.0203095*nodeset_bit5}
.nodeset v(xdut.xdac.b2)={1.23995+0.016053*nodeset_bit0+0.016053*nodeset_bit1+0.0305322*nodeset_bit2+0.016053*nodeset_bit3+0.016053*nodeset_bit4+0.016053*nodeset_bit5}
.nodeset v(xdut.xdac.b3)={1.28431+0.0120391*nodeset_bit0+0.0120391*nodeset_bit1+0.0120391*nodeset_bit2+0.0273868*nodeset_bit3+0.0120391*nodeset_bit4+0.0120391*nodeset_bit5}
.nodeset v(xdut.xdac.b4)={1.33864+0.00848077*nodeset_bit0+0.00848077*nodeset_bit1+0.00848077*nodeset_bit2+0.00848077*nodeset_bit3+0.0263949*nodeset_bit4+0.00848077*nodeset_bit5}
.nodeset v(xdut.xdac.b5)={1.40794+0.00512974*nodeset_bit0+0.00512974*nodeset_bit1+0.00512974*nodeset_bit2+0.00512974*nodeset_bit3+0.00512974*nodeset_bit4+0.0303071*nodeset_bit5}
.nodeset v(xdut.xdac.dn0)={3-3*nodeset_bit0}
.nodeset v(xdut.xdac.dn1)={3-3*nodeset_bit1}
.nodeset v(xdut.xdac.dn2)={3-3*nodeset_bit2}
.nodeset v(xdut.xdac.dn3)={3-3*nodeset_bit3}
.nodeset v(xdut.xdac.dn4)={3-3*nodeset_bit4}
.nodeset v(xdut.xdac.dn5)={3-3*nodeset_bit5}
.nodeset v(xdut.xdac.nd0m)={0.127033+0.000961181*nodeset_bit0+0.00192298*nodeset_bit1+0.00384649*nodeset_bit2+0.00769328*nodeset_bit3+0.0153862*nodeset_bit4+0.0307702*nodeset_bit5}
.nodeset v(xdut.xdac.nd0s)={0.254065+0.00192237*nodeset_bit0+0.00384596*nodeset_bit1+0.00769299*nodeset_bit2+0.0153866*nodeset_bit3+0.0307725*nodeset_bit4+0.0615404*nodeset_bit5}
.nodeset v(xdut.xdac.nd1m)={0.127033+0.000961181*nodeset_bit0+0.00192298*nodeset_bit1+0.00384649*nodeset_bit2+0.00769328*nodeset_bit3+0.0153862*nodeset_bit4+0.0307702*nodeset_bit5}
.nodeset v(xdut.xdac.nd1s)={0.254065+0.00192237*nodeset_bit0+0.00384596*nodeset_bit1+0.00769299*nodeset_bit2+0.0153866*nodeset_bit3+0.0307725*nodeset_bit4+0.0615404*nodeset_bit5}
.nodeset v(xdut.xdac.nd2m)={0.127033+0.000961181*nodeset_bit0+0.00192298*nodeset_bit1+0.00384649*nodeset_bit2+0.00769328*nodeset_bit3+0.0153862*nodeset_bit4+0.0307702*nodeset_bit5}
.nodeset v(xdut.xdac.nd2s)={0.254065+0.00192237*nodeset_bit0+0.00384596*nodeset_bit1+0.00769299*nodeset_bit2+0.0153866*nodeset_bit3+0.0307725*nodeset_bit4+0.0615404*nodeset_bit5}
.nodeset v(xdut.xdac.nd3m)={0.127033+0.000961181*nodeset_bit0+0.00192298*nodeset_bit1+0.00384649*nodeset_bit2+0.00769328*nodeset_bit3+0.0153862*nodeset_bit4+0.0307702*nodeset_bit5}
.nodeset v(xdut.xdac.nd3s)={0.254065+0.00192237*nodeset_bit0+0.00384596*nodeset_bit1+0.00769299*nodeset_bit2+0.0153866*nodeset_bit3+0.0307725*nodeset_bit4+0.0615404*nodeset_bit5}
.nodeset v(xdut.xdac.nf0m)={0.12732+0.000958926*nodeset_bit0+0.00192027*nodeset_bit1+0.00384284*nodeset_bit2+0.00768765*nodeset_bit3+0.0153762*nodeset_bit4+0.0307498*nodeset_bit5}
.nodeset v(xdut.xdac.nf0s)={0.25464+0.00191786*nodeset_bit0+0.00384054*nodeset_bit1+0.00768569*nodeset_bit2+0.0153753*nodeset_bit3+0.0307524*nodeset_bit4+0.0614997*nodeset_bit5}
.nodeset v(xdut.xdac.nf1m)={0.12732+0.000958926*nodeset_bit0+0.00192027*nodeset_bit1+0.00384284*nodeset_bit2+0.00768765*nodeset_bit3+0.0153762*nodeset_bit4+0.0307498*nodeset_bit5}
.nodeset v(xdut.xdac.nf1s)={0.25464+0.00191786*nodeset_bit0+0.00384054*nodeset_bit1+0.00768569*nodeset_bit2+0.0153753*nodeset_bit3+0.0307524*nodeset_bit4+0.0614997*nodeset_bit5}
.nodeset v(xdut.xdac.nf2m)={0.12732+0.000958926*nodeset_bit0+0.00192027*nodeset_bit1+0.00384284*nodeset_bit2+0.00768765*nodeset_bit3+0.0153762*nodeset_bit4+0.0307498*nodeset_bit5}
.nodeset v(xdut.xdac.nf2s)={0.25464+0.00191786*nodeset_bit0+0.00384054*nodeset_bit1+0.00768569*nodeset_bit2+0.0153753*nodeset_bit3+0.0307524*nodeset_bit4+0.0614997*nodeset_bit5}
.nodeset v(xdut.xdac.nf3m)={0.12732+0.000958926*nodeset_bit0+0.00192027*nodeset_bit1+0.00384284*nodeset_bit2+0.00768765*nodeset_bit3+0.0153762*nodeset_bit4+0.0307498*nodeset_bit5}
.nodeset v(xdut.xdac.nf3s)={0.25464+0.00191786*nodeset_bit0+0.00384054*nodeset_bit1+0.00768569*nodeset_bit2+0.0153753*nodeset_bit3+0.0307524*nodeset_bit4+0.0614997*nodeset_bit5}
.nodeset v(xdut.xdac.ns1n0m)={0.126991+0.000957309*nodeset_bit0+0.00191748*nodeset_bit1+0.00383772*nodeset_bit2+0.00767787*nodeset_bit3+0.0153571*nodeset_bit4+0.0307121*nodeset_bit5}
.nodeset v(xdut.xdac.ns1n0s)={0.253983+0.00191462*nodeset_bit0+0.00383497*nodeset_bit1+0.00767544*nodeset_bit2+0.0153557*nodeset_bit3+0.0307143*nodeset_bit4+0.0614242*nodeset_bit5}
.nodeset v(xdut.xdac.ns1n1m)={0.126991+0.000957309*nodeset_bit0+0.00191748*nodeset_bit1+0.00383772*nodeset_bit2+0.00767787*nodeset_bit3+0.0153571*nodeset_bit4+0.0307121*nodeset_bit5}
.nodeset v(xdut.xdac.ns1n1s)={0.253983+0.00191462*nodeset_bit0+0.00383497*nodeset_bit1+0.00767544*nodeset_bit2+0.0153557*nodeset_bit3+0.0307143*nodeset_bit4+0.0614242*nodeset_bit5}
.nodeset v(xdut.xdac.ns1n2m)={0.126991+0.000957309*nodeset_bit0+0.00191748*nodeset_bit1+0.00383772*nodeset_bit2+0.00767787*nodeset_bit3+0.0153571*nodeset_bit4+0.0307121*nodeset_bit5}
.nodeset v(xdut.xdac.ns1n2s)={0.253983+0.00191462*nodeset_bit0+0.00383497*nodeset_bit1+0.00767544*nodeset_bit2+0.0153557*nodeset_bit3+0.0307143*nodeset_bit4+0.0614242*nodeset_bit5}
.nodeset v(xdut.xdac.ns1p0m)={0.126991+0.000957309*nodeset_bit0+0.00191748*nodeset_bit1+0.00383772*nodeset_bit2+0.00767787*nodeset_bit3+0.0153571*nodeset_bit4+0.0307121*nodeset_bit5}
.nodeset v(xdut.xdac.ns1p0s)={0.253983+0.00191462*nodeset_bit0+0.00383497*nodeset_bit1+0.00767544*nodeset_bit2+0.0153557*nodeset_bit3+0.0307143*nodeset_bit4+0.0614242*nodeset_bit5}
.nodeset v(xdut.xdac.ns1p1m)={0.126991+0.000957309*nodeset_bit0+0.00191748*nodeset_bit1+0.00383772*nodeset_bit2+0.00767787*nodeset_bit3+0.0153571*nodeset_bit4+0.0307121*nodeset_bit5}
.nodeset v(xdut.xdac.ns1p1s)={0.253983+0.00191462*nodeset_bit0+0.00383497*nodeset_bit1+0.00767544*nodeset_bit2+0.0153557*nodeset_bit3+0.0307143*nodeset_bit4+0.0614242*nodeset_bit5}
.nodeset v(xdut.xdac.ns1p2m)={0.126991+0.000957309*nodeset_bit0+0.00191748*nodeset_bit1+0.00383772*nodeset_bit2+0.00767787*nodeset_bit3+0.0153571*nodeset_bit4+0.0307121*nodeset_bit5}
.nodeset v(xdut.xdac.ns1p2s)={0.253983+0.00191462*nodeset_bit0+0.00383497*nodeset_bit1+0.00767544*nodeset_bit2+0.0153557*nodeset_bit3+0.0307143*nodeset_bit4+0.0614242*nodeset_bit5}
.nodeset v(xdut.xdac.ns2n0m)={0.126991+0.000957301*nodeset_bit0+0.00191747*nodeset_bit1+0.0038377*nodeset_bit2+0.00767784*nodeset_bit3+0.0153571*nodeset_bit4+0.030712*nodeset_bit5}
.nodeset v(xdut.xdac.ns2n0s)={0.253982+0.0019146*nodeset_bit0+0.00383495*nodeset_bit1+0.00767541*nodeset_bit2+0.0153557*nodeset_bit3+0.0307142*nodeset_bit4+0.061424*nodeset_bit5}
.nodeset v(xdut.xdac.ns2p0m)={0.126991+0.000957301*nodeset_bit0+0.00191747*nodeset_bit1+0.0038377*nodeset_bit2+0.00767784*nodeset_bit3+0.0153571*nodeset_bit4+0.030712*nodeset_bit5}
.nodeset v(xdut.xdac.ns2p0s)={0.253982+0.0019146*nodeset_bit0+0.00383495*nodeset_bit1+0.00767541*nodeset_bit2+0.0153557*nodeset_bit3+0.0307142*nodeset_bit4+0.061424*nodeset_bit5}
.nodeset v(xdut.xdac.pd0s)={2.91512-0.000639462*nodeset_bit0-0.00128028*nodeset_bit1-0.00256185*nodeset_bit2-0.00512477*nodeset_bit3-0.01025*nodeset_bit4-0.0204983*nodeset_bit5}
.nodeset v(xdut.xdac.pd1s)={2.91512-0.000639462*nodeset_bit0-0.00128028*nodeset_bit1-0.00256185*nodeset_bit2-0.00512477*nodeset_bit3-0.01025*nodeset_bit4-0.0204983*nodeset_bit5}
.nodeset v(xdut.xdac.pd2s)={2.91512-0.000639462*nodeset_bit0-0.00128028*nodeset_bit1-0.00256185*nodeset_bit2-0.00512477*nodeset_bit3-0.01025*nodeset_bit4-0.0204983*nodeset_bit5}
.nodeset v(xdut.xdac.pd3s)={2.91512-0.000639462*nodeset_bit0-0.00128028*nodeset_bit1-0.00256185*nodeset_bit2-0.00512477*nodeset_bit3-0.01025*nodeset_bit4-0.0204983*nodeset_bit5}
.nodeset v(xdut.xdac.pd4s)={2.91512-0.000639462*nodeset_bit0-0.00128028*nodeset_bit1-0.00256185*nodeset_bit2-0.00512477*nodeset_bit3-0.01025*nodeset_bit4-0.0204983*nodeset_bit5}
.nodeset v(xdut.xdac.pd5s)={2.91512-0.000639462*nodeset_bit0-0.00128028*nodeset_bit1-0.00256185*nodeset_bit2-0.00512477*nodeset_bit3-0.01025*nodeset_bit4-0.0204983*nodeset_bit5}
.nodeset v(xdut.xdac.pg)={2.24838-0.000949037*nodeset_bit0-0.00254975*nodeset_bit1-0.00574035*nodeset_bit2-0.0120797*nodeset_bit3-0.0246012*nodeset_bit4-0.049083*nodeset_bit5}
.nodeset v(xdut.xdac.pm00s)={2.91505-0.000624868*nodeset_bit0-0.00126381*nodeset_bit1-0.00254154*nodeset_bit2-0.00509641*nodeset_bit3-0.0102039*nodeset_bit4-0.0204093*nodeset_bit5}
.nodeset v(xdut.xdac.pm01s)={2.91505-0.000624868*nodeset_bit0-0.00126381*nodeset_bit1-0.00254154*nodeset_bit2-0.00509641*nodeset_bit3-0.0102039*nodeset_bit4-0.0204093*nodeset_bit5}
.nodeset v(xdut.xdac.pm02s)={2.91505-0.000624868*nodeset_bit0-0.00126381*nodeset_bit1-0.00254154*nodeset_bit2-0.00509641*nodeset_bit3-0.0102039*nodeset_bit4-0.0204093*nodeset_bit5}
.nodeset v(xdut.xdac.pm03s)={2.91505-0.000624868*nodeset_bit0-0.00126381*nodeset_bit1-0.00254154*nodeset_bit2-0.00509641*nodeset_bit3-0.0102039*nodeset_bit4-0.0204093*nodeset_bit5}
.nodeset v(xdut.xdac.pm04s)={2.91505-0.000624868*nodeset_bit0-0.00126381*nodeset_bit1-0.00254154*nodeset_bit2-0.00509641*nodeset_bit3-0.0102039*nodeset_bit4-0.0204093*nodeset_bit5}
.nodeset v(xdut.xdac.pm05s)={2.91505-0.000624868*nodeset_bit0-0.00126381*nodeset_bit1-0.00254154*nodeset_bit2-0.00509641*nodeset_bit3-0.0102039*nodeset_bit4-0.0204093*nodeset_bit5}
.nodeset v(xdut.xdac.pm10s)={2.91505-0.000624868*nodeset_bit0-0.00126381*nodeset_bit1-0.00254154*nodeset_bit2-0.00509641*nodeset_bit3-0.0102039*nodeset_bit4-0.0204093*nodeset_bit5}
.nodeset v(xdut.xdac.pm11s)={2.91505-0.000624868*nodeset_bit0-0.00126381*nodeset_bit1-0.00254154*nodeset_bit2-0.00509641*nodeset_bit3-0.0102039*nodeset_bit4-0.0204093*nodeset_bit5}
.nodeset v(xdut.xdac.pm12s)={2.91505-0.000624868*nodeset_bit0-0.00126381*nodeset_bit1-0.00254154*nodeset_bit2-0.00509641*nodeset_bit3-0.0102039*nodeset_bit4-0.0204093*nodeset_bit5}
.nodeset v(xdut.xdac.pm13s)={2.91505-0.000624868*nodeset_bit0-0.00126381*nodeset_bit1-0.00254154*nodeset_bit2-0.00509641*nodeset_bit3-0.0102039*nodeset_bit4-0.0204093*nodeset_bit5}
.nodeset v(xdut.xdac.pm14s)={2.91505-0.000624868*nodeset_bit0-0.00126381*nodeset_bit1-0.00254154*nodeset_bit2-0.00509641*nodeset_bit3-0.0102039*nodeset_bit4-0.0204093*nodeset_bit5}
.nodeset v(xdut.xdac.pm15s)={2.91505-0.000624868*nodeset_bit0-0.00126381*nodeset_bit1-0.00254154*nodeset_bit2-0.00509641*nodeset_bit3-0.0102039*nodeset_bit4-0.0204093*nodeset_bit5}
.nodeset v(xdut.xdac.pm20s)={2.91505-0.00062491*nodeset_bit0-0.00126386*nodeset_bit1-0.00254159*nodeset_bit2-0.00509648*nodeset_bit3-0.010204*nodeset_bit4-0.0204095*nodeset_bit5}
.nodeset v(xdut.xdac.pm21s)={2.91505-0.00062491*nodeset_bit0-0.00126386*nodeset_bit1-0.00254159*nodeset_bit2-0.00509648*nodeset_bit3-0.010204*nodeset_bit4-0.0204095*nodeset_bit5}
.nodeset v(xdut.xdac.pm22s)={2.91505-0.00062491*nodeset_bit0-0.00126386*nodeset_bit1-0.00254159*nodeset_bit2-0.00509648*nodeset_bit3-0.010204*nodeset_bit4-0.0204095*nodeset_bit5}
.nodeset v(xdut.xdac.pm23s)={2.91505-0.00062491*nodeset_bit0-0.00126386*nodeset_bit1-0.00254159*nodeset_bit2-0.00509648*nodeset_bit3-0.010204*nodeset_bit4-0.0204095*nodeset_bit5}
.nodeset v(xdut.xdac.pm24s)={2.91505-0.00062491*nodeset_bit0-0.00126386*nodeset_bit1-0.00254159*nodeset_bit2-0.00509648*nodeset_bit3-0.010204*nodeset_bit4-0.0204095*nodeset_bit5}
.nodeset v(xdut.xdac.pm25s)={2.91505-0.00062491*nodeset_bit0-0.00126386*nodeset_bit1-0.00254159*nodeset_bit2-0.00509648*nodeset_bit3-0.010204*nodeset_bit4-0.0204095*nodeset_bit5}
.nodeset v(xdut.xdac.pm30s)={2.91505-0.00062491*nodeset_bit0-0.00126386*nodeset_bit1-0.00254159*nodeset_bit2-0.00509648*nodeset_bit3-0.010204*nodeset_bit4-0.0204095*nodeset_bit5}
.nodeset v(xdut.xdac.pm31s)={2.91505-0.00062491*nodeset_bit0-0.00126386*nodeset_bit1-0.00254159*nodeset_bit2-0.00509648*nodeset_bit3-0.010204*nodeset_bit4-0.0204095*nodeset_bit5}
.nodeset v(xdut.xdac.pm32s)={2.91505-0.00062491*nodeset_bit0-0.00126386*nodeset_bit1-0.00254159*nodeset_bit2-0.00509648*nodeset_bit3-0.010204*nodeset_bit4-0.0204095*nodeset_bit5}
.nodeset v(xdut.xdac.pm33s)={2.91505-0.00062491*nodeset_bit0-0.00126386*nodeset_bit1-0.00254159*nodeset_bit2-0.00509648*nodeset_bit3-0.010204*nodeset_bit4-0.0204095*nodeset_bit5}
.nodeset v(xdut.xdac.pm34s)={2.91505-0.00062491*nodeset_bit0-0.00126386*nodeset_bit1-0.00254159*nodeset_bit2-0.00509648*nodeset_bit3-0.010204*nodeset_bit4-0.0204095*nodeset_bit5}
.nodeset v(xdut.xdac.pm35s)={2.91505-0.00062491*nodeset_bit0-0.00126386*nodeset_bit1-0.00254159*nodeset_bit2-0.00509648*nodeset_bit3-0.010204*nodeset_bit4-0.0204095*nodeset_bit5}
.nodeset v(xdut.xdac.sum)={1.10886+0.00256982*nodeset_bit0+0.00623079*nodeset_bit1+0.0135351*nodeset_bit2+0.0280756*nodeset_bit3+0.0568988*nodeset_bit4+0.113612*nodeset_bit5}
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
.nodeset v(xdut.xinject.dump)=0.225592
.nodeset v(xdut.xinject.nb1[0])=1.28027e-07
.nodeset v(xdut.xinject.nb1[1])=1.28027e-07
.nodeset v(xdut.xinject.nb1[2])=1.28027e-07
.nodeset v(xdut.xinject.nb1[3])=1.28027e-07
.nodeset v(xdut.xinject.nb1[4])=1.28027e-07
.nodeset v(xdut.xinject.nb1[5])=1.28027e-07
.nodeset v(xdut.xinject.nb1[6])=1.28027e-07
.nodeset v(xdut.xinject.nb1[7])=1.28027e-07
.nodeset v(xdut.xinject.nb2[0])=6.21729e-08
.nodeset v(xdut.xinject.nb2[1])=6.21729e-08
.nodeset v(xdut.xinject.nb2[2])=6.21729e-08
.nodeset v(xdut.xinject.nb2[3])=6.21729e-08
.nodeset v(xdut.xinject.nb2[4])=6.21729e-08
.nodeset v(xdut.xinject.nb2[5])=6.21729e-08
.nodeset v(xdut.xinject.nb2[6])=6.21729e-08
.nodeset v(xdut.xinject.nb2[7])=6.21729e-08
.nodeset v(xdut.xinject.ng)=2.01462e-07
.nodeset v(xdut.xinject.nh1[0])=0.033752
.nodeset v(xdut.xinject.nh1[1])=0.033752
.nodeset v(xdut.xinject.nh1[2])=0.033752
.nodeset v(xdut.xinject.nh1[3])=0.033752
.nodeset v(xdut.xinject.nh1[4])=0.033752
.nodeset v(xdut.xinject.nh1[5])=0.033752
.nodeset v(xdut.xinject.nh1[6])=0.033752
.nodeset v(xdut.xinject.nh1[7])=0.033752
.nodeset v(xdut.xinject.nh1[8])=0.033752
.nodeset v(xdut.xinject.nh2[0])=0.0124118
.nodeset v(xdut.xinject.nh2[1])=0.0124118
.nodeset v(xdut.xinject.nh2[2])=0.0124118
.nodeset v(xdut.xinject.nh2[3])=0.0124118
.nodeset v(xdut.xinject.nh2[4])=0.0124118
.nodeset v(xdut.xinject.nh2[5])=0.0124118
.nodeset v(xdut.xinject.nh2[6])=0.0124118
.nodeset v(xdut.xinject.nh2[7])=0.0124118
.nodeset v(xdut.xinject.nh2[8])=0.0124118
.nodeset v(xdut.xinject.nk1[0])=0.0372773
.nodeset v(xdut.xinject.nk1[1])=0.0372773
.nodeset v(xdut.xinject.nk2[0])=0.013821
.nodeset v(xdut.xinject.nk2[1])=0.013821
.nodeset v(xdut.xinject.nl1[0])=0.0338752
.nodeset v(xdut.xinject.nl1[1])=0.0338752
.nodeset v(xdut.xinject.nl1[2])=0.0338752
.nodeset v(xdut.xinject.nl1[3])=0.0338752
.nodeset v(xdut.xinject.nl1[4])=0.0338752
.nodeset v(xdut.xinject.nl1[5])=0.0338752
.nodeset v(xdut.xinject.nl1[6])=0.0338752
.nodeset v(xdut.xinject.nl2[0])=0.0124438
.nodeset v(xdut.xinject.nl2[1])=0.0124438
.nodeset v(xdut.xinject.nl2[2])=0.0124438
.nodeset v(xdut.xinject.nl2[3])=0.0124438
.nodeset v(xdut.xinject.nl2[4])=0.0124438
.nodeset v(xdut.xinject.nl2[5])=0.0124438
.nodeset v(xdut.xinject.nl2[6])=0.0124438
.nodeset v(xdut.xinject.nsh)=0.225592
.nodeset v(xdut.xinject.nsl)={0.998546-0.000136911*nodeset_bit4-0.000233168*nodeset_bit5}
.nodeset v(xdut.xinject.nz)=0.225592
.nodeset v(xdut.xinject.pd[0])=2.86815
.nodeset v(xdut.xinject.pd[10])=2.86815
.nodeset v(xdut.xinject.pd[11])=2.86815
.nodeset v(xdut.xinject.pd[12])=2.86815
.nodeset v(xdut.xinject.pd[1])=2.86815
.nodeset v(xdut.xinject.pd[2])=2.86815
.nodeset v(xdut.xinject.pd[3])=2.86815
.nodeset v(xdut.xinject.pd[4])=2.86815
.nodeset v(xdut.xinject.pd[5])=2.86815
.nodeset v(xdut.xinject.pd[6])=2.86815
.nodeset v(xdut.xinject.pd[7])=2.86815
.nodeset v(xdut.xinject.pd[8])=2.86815
.nodeset v(xdut.xinject.pd[9])=2.86815
.nodeset v(xdut.xinject.pg)=3
.nodeset v(xdut.xinject.ph[0])=2.81617
.nodeset v(xdut.xinject.ph[1])=2.81617
.nodeset v(xdut.xinject.ph[2])=2.81617
.nodeset v(xdut.xinject.ph[3])=2.81617
.nodeset v(xdut.xinject.ph[4])=2.81617
.nodeset v(xdut.xinject.ph[5])=2.81617
.nodeset v(xdut.xinject.ph[6])=2.81617
.nodeset v(xdut.xinject.ph[7])=2.81617
.nodeset v(xdut.xinject.ph[8])=2.81617
.nodeset v(xdut.xinject.pk[0])=2.81609
.nodeset v(xdut.xinject.pk[1])=2.81609
.nodeset v(xdut.xinject.pl[0])=2.81617
.nodeset v(xdut.xinject.pl[1])=2.81617
.nodeset v(xdut.xinject.pl[2])=2.81617
.nodeset v(xdut.xinject.pl[3])=2.81617
.nodeset v(xdut.xinject.pl[4])=2.81617
.nodeset v(xdut.xinject.pl[5])=2.81617
.nodeset v(xdut.xinject.pl[6])=2.81617
.nodeset v(xdut.xinject.psh)=0.9912
.nodeset v(xdut.xinject.psl)={1.00797-0.00010362*nodeset_bit4-0.000176418*nodeset_bit5}
.nodeset v(xdut.xinject.pt[0])=2.81607
.nodeset v(xdut.xinject.pt[1])=2.81607
.nodeset v(xdut.xinject.pt[2])=2.81607
.nodeset v(xdut.xinject.pt[3])=2.81607
.nodeset v(xdut.xinject.pt[4])=2.81607
.nodeset v(xdut.xinject.pt[5])=2.81607
.nodeset v(xdut.xinject.pt[6])=2.81607
.nodeset v(xdut.xinject.pt[7])=2.81607
.nodeset v(xdut.xinject.pz)=0.965678
.nodeset v(xdut.xshift0.a)={2.99999-2.9541*nodeset_bit0}
.nodeset v(xdut.xshift0.xrpu.dt)=0
.nodeset v(xdut.xshift1.a)={2.99999-2.9541*nodeset_bit1}
.nodeset v(xdut.xshift1.xrpu.dt)=0
.nodeset v(xdut.xshift2.a)={2.99999-2.9541*nodeset_bit2}
.nodeset v(xdut.xshift2.xrpu.dt)=0
.nodeset v(xdut.xshift3.a)={2.99999-2.9541*nodeset_bit3}
.nodeset v(xdut.xshift3.xrpu.dt)=0
.nodeset v(xdut.xshift4.a)={2.99999-2.9541*nodeset_bit4}
.nodeset v(xdut.xshift4.xrpu.dt)=0
.nodeset v(xdut.xshift5.a)={2.99999-2.9541*nodeset_bit5}
.nodeset v(xdut.xshift5.xrpu.dt)=0
.nodeset v(xdut.xshiftcd.a)=3
.nodeset v(xdut.xshiftcd.b)=1.37233e-08
.nodeset v(xdut.xshiftcd.in_b)=1.08
.nodeset v(xdut.xshiftce.a)=3
.nodeset v(xdut.xshiftce.b)=1.37233e-08
.nodeset v(xdut.xshiftce.in_b)=1.08
.nodeset v(xdut.xshiftcs.a)=3
.nodeset v(xdut.xshiftcs.b)=1.37233e-08
.nodeset v(xdut.xshiftcs.in_b)=1.08
.nodeset v(xdut.xshiften.a)=3
.nodeset v(xdut.xshiften.b)=1.37233e-08
.nodeset v(xdut.xshiften.in_b)=1.08
.nodeset v(xdut.xshifthn.a)=3
.nodeset v(xdut.xshifthn.b)=1.37233e-08
.nodeset v(xdut.xshifthn.in_b)=1.08
.nodeset v(xdut.xshifthp.a)=3
.nodeset v(xdut.xshifthp.b)=1.37233e-08
.nodeset v(xdut.xshifthp.in_b)=1.08
.nodeset v(xdut.xshiftl.a)=3
.nodeset v(xdut.xshiftl.b)=1.37233e-08
.nodeset v(xdut.xshiftl.in_b)=1.08
.nodeset v(xdut.xshiftout.mid)=3
.nodeset v(xdut.y1n)=0.997094
.nodeset v(xdut.y1p)=0.997094
