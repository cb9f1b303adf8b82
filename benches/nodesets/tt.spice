* tt: nodesets fitted on the code bits, typed by tools/nodesets.py
.param nodeset_bit0={floor(code/1)-2*floor(code/2)}
.param nodeset_bit1={floor(code/2)-2*floor(code/4)}
.param nodeset_bit2={floor(code/4)-2*floor(code/8)}
.param nodeset_bit3={floor(code/8)-2*floor(code/16)}
.param nodeset_bit4={floor(code/16)-2*floor(code/32)}
.param nodeset_bit5={floor(code/32)-2*floor(code/64)}
.nodeset v(inn)=1.00009
.nodeset v(inp)=1.00009
.nodeset v(iref)=1.39533
.nodeset v(outn)=0.998708
.nodeset v(outp)=0.998708
.nodeset v(xdut.cd)=7.72532e-10
.nodeset v(xdut.cd_b)=3.3
.nodeset v(xdut.cen)=7.72532e-10
.nodeset v(xdut.cen_b)=3.3
.nodeset v(xdut.cmp)=7.23704e-10
.nodeset v(xdut.cmp_b)=3.3
.nodeset v(xdut.cs)=7.72532e-10
.nodeset v(xdut.cs_b)=3.3
.nodeset v(xdut.d0)={7.72601e-10+3.3*nodeset_bit0}
.nodeset v(xdut.d1)={7.72614e-10+3.3*nodeset_bit1}
.nodeset v(xdut.d2)={7.72596e-10+3.3*nodeset_bit2}
.nodeset v(xdut.d3)={7.72593e-10+3.3*nodeset_bit3}
.nodeset v(xdut.d4)={7.72604e-10+3.3*nodeset_bit4}
.nodeset v(xdut.d5)={7.72596e-10+3.3*nodeset_bit5}
.nodeset v(xdut.ib1)=2.2309
.nodeset v(xdut.ib2)=2.2309
.nodeset v(xdut.icmp)=1.98407e-08
.nodeset v(xdut.iped)=2.1657
.nodeset v(xdut.itone)=2.31961e-09
.nodeset v(xdut.iu)=2.45656
.nodeset v(xdut.m0)={2.00858+0.00831279*nodeset_bit0+0.0166697*nodeset_bit1+0.0333842*nodeset_bit2+0.0668145*nodeset_bit3+0.133675*nodeset_bit4+0.267363*nodeset_bit5}
.nodeset v(xdut.m1)={2.00858+0.00831279*nodeset_bit0+0.0166697*nodeset_bit1+0.0333842*nodeset_bit2+0.0668145*nodeset_bit3+0.133675*nodeset_bit4+0.267363*nodeset_bit5}
.nodeset v(xdut.m2)={2.00812+0.00831326*nodeset_bit0+0.0166701*nodeset_bit1+0.0333844*nodeset_bit2+0.0668145*nodeset_bit3+0.133674*nodeset_bit4+0.267363*nodeset_bit5}
.nodeset v(xdut.m3)={2.00812+0.00831326*nodeset_bit0+0.0166701*nodeset_bit1+0.0333844*nodeset_bit2+0.0668145*nodeset_bit3+0.133674*nodeset_bit4+0.267363*nodeset_bit5}
.nodeset v(xdut.ten)=7.72532e-10
.nodeset v(xdut.ten_b)=3.3
.nodeset v(xdut.thn)=7.72532e-10
.nodeset v(xdut.thn_b)=3.3
.nodeset v(xdut.thp)=7.72532e-10
.nodeset v(xdut.thp_b)=3.3
.nodeset v(xdut.tl)=7.72532e-10
.nodeset v(xdut.tl_b)=3.3
.nodeset v(xdut.vci)=1.00007
.nodeset v(xdut.x1n)={0.999515-0.000110905*nodeset_bit4-0.000177635*nodeset_bit5}
.nodeset v(xdut.x1p)={0.999515-0.000110905*nodeset_bit4-0.000177635*nodeset_bit5}
.nodeset v(xdut.x2n)={0.999069-0.000114167*nodeset_bit4-0.000182884*nodeset_bit5}
.nodeset v(xdut.x2p)={0.999069-0.000114167*nodeset_bit4-0.000182884*nodeset_bit5}
.nodeset v(xdut.xbias.bn1)=0.31567
.nodeset v(xdut.xbias.bn2)=0.210447
.nodeset v(xdut.xbias.bn3)=0.105223
.nodeset v(xdut.xbias.bn_s)=0.420894
.nodeset v(xdut.xbias.cm)=1.00128
.nodeset v(xdut.xbias.ib1_m)=0.202232
.nodeset v(xdut.xbias.ib1_s)=0.404465
.nodeset v(xdut.xbias.ib2_m)=0.202232
.nodeset v(xdut.xbias.ib2_s)=0.404465
.nodeset v(xdut.xbias.icmp_m)=9.15133e-09
.nodeset v(xdut.xbias.icmp_s)=1.83027e-08
.nodeset v(xdut.xbias.itone_m)=1.06989e-09
.nodeset v(xdut.xbias.itone_s)=2.13979e-09
.nodeset v(xdut.xbias.n1_s)=0.470889
.nodeset v(xdut.xbias.n1s1)=0.235445
.nodeset v(xdut.xbias.n2_s)=0.472219
.nodeset v(xdut.xbias.n2s1)=0.23611
.nodeset v(xdut.xbias.p2_s)=2.8291
.nodeset v(xdut.xbias.p2s1)=3.06455
.nodeset v(xdut.xbias.p_copy)=1.38285
.nodeset v(xdut.xbias.p_d1)=2.48027
.nodeset v(xdut.xbias.p_gate)=1.9221
.nodeset v(xdut.xbias.p_s)=2.82929
.nodeset v(xdut.xbias.p_tail)=1.08093
.nodeset v(xdut.xbias.p_top)=1.94267
.nodeset v(xdut.xbias.pb)=2.40962
.nodeset v(xdut.xbias.ps1)=3.06465
.nodeset v(xdut.xbias.pt1)=0.416957
.nodeset v(xdut.xbias.pt2)=0.357392
.nodeset v(xdut.xbias.pt3)=0.297826
.nodeset v(xdut.xbias.pt4)=0.238261
.nodeset v(xdut.xbias.pt5)=0.178696
.nodeset v(xdut.xbias.pt6)=0.11913
.nodeset v(xdut.xbias.pt7)=0.0595651
.nodeset v(xdut.xbias.pt_s)=0.476523
.nodeset v(xdut.xbias.ref_m)=0.201609
.nodeset v(xdut.xbias.ref_s)=0.403218
.nodeset v(xdut.xbias.rep_g)=1.94493
.nodeset v(xdut.xbias.rep_m)=1.04129
.nodeset v(xdut.xbias.rq1)=1.70732
.nodeset v(xdut.xbias.rq2)=1.47197
.nodeset v(xdut.xbias.rq3)=1.23663
.nodeset v(xdut.xbias.ru1)=0.334856
.nodeset v(xdut.xbias.ru2)=0.267884
.nodeset v(xdut.xbias.ru3)=0.200913
.nodeset v(xdut.xbias.ru4)=0.133942
.nodeset v(xdut.xbias.ru5)=0.066971
.nodeset v(xdut.xbias.s_d1)=0.646955
.nodeset v(xdut.xbias.s_gate)=0.351921
.nodeset v(xdut.xbias.s_tail)=1.69415
.nodeset v(xdut.xbias.u_d1)=0.645729
.nodeset v(xdut.xbias.u_fb)=0.401827
.nodeset v(xdut.xbias.u_gate)=1.09427
.nodeset v(xdut.xbias.u_tail)=1.70932
.nodeset v(xdut.xbias.xcp.1)=3.3
.nodeset v(xdut.xbias.xcs.1)=0.351921
.nodeset v(xdut.xbias.xcu.1)=1.09427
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
.nodeset v(xdut.xcompar.bias)=3.3
.nodeset v(xdut.xcompar.common)=3.3
.nodeset v(xdut.xcompar.common_b)=1.54628e-09
.nodeset v(xdut.xcompar.delayed)=7.79571e-10
.nodeset v(xdut.xcompar.early)=3.3
.nodeset v(xdut.xcompar.g1n)=0.0257882
.nodeset v(xdut.xcompar.g1p)=0.0257882
.nodeset v(xdut.xcompar.g2n)=0.0257882
.nodeset v(xdut.xcompar.g2p)=0.0257882
.nodeset v(xdut.xcompar.g3n)=0.0257882
.nodeset v(xdut.xcompar.g3p)=0.0257882
.nodeset v(xdut.xcompar.idle)=3.3
.nodeset v(xdut.xcompar.latchn)=4.71482e-12
.nodeset v(xdut.xcompar.latchp)=4.71482e-12
.nodeset v(xdut.xcompar.ltail)=0.0875201
.nodeset v(xdut.xcompar.net1)=3.3
.nodeset v(xdut.xcompar.net2)=0.367295
.nodeset v(xdut.xcompar.net3)=3.3
.nodeset v(xdut.xcompar.net4)=2.67503
.nodeset v(xdut.xcompar.net5)=7.73141e-10
.nodeset v(xdut.xcompar.net6)=0.0365153
.nodeset v(xdut.xcompar.o1n)=9.63016e-08
.nodeset v(xdut.xcompar.o1p)=9.63016e-08
.nodeset v(xdut.xcompar.o2n)=7.29474e-08
.nodeset v(xdut.xcompar.o2p)=7.29474e-08
.nodeset v(xdut.xcompar.q)=5.31497e-10
.nodeset v(xdut.xcompar.q_b)=3.3
.nodeset v(xdut.xcompar.reset)=3.3
.nodeset v(xdut.xcompar.strobe)=7.79571e-10
.nodeset v(xdut.xcompar.tail1)=0.0354531
.nodeset v(xdut.xcompar.tail2)=0.0713824
.nodeset v(xdut.xcompar.timer)=5.57344e-10
.nodeset v(xdut.xcompar.trackn)=0.414208
.nodeset v(xdut.xcompar.trackp)=0.414208
.nodeset v(xdut.xcompar.vref)=0.0257882
.nodeset v(xdut.xcompar.xcc2n.1)=0.0257882
.nodeset v(xdut.xcompar.xcc2p.1)=0.0257882
.nodeset v(xdut.xcompar.xcc3n.1)=0.0257882
.nodeset v(xdut.xcompar.xcc3p.1)=0.0257882
.nodeset v(xdut.xcompar.xcdelay.1)=7.79571e-10
.nodeset v(xdut.xcompar.xcref.1)=0.0257882
.nodeset v(xdut.xcompar.xcsn.1)=0.0257882
.nodeset v(xdut.xcompar.xcsp.1)=0.0257882
.nodeset v(xdut.xcompar.xctimer.1)=5.57344e-10
.nodeset v(xdut.xcompar.xn)=5.51566e-10
.nodeset v(xdut.xcompar.xp)=5.51566e-10
.nodeset v(xdut.xcompar.xr1n.dt)=0
.nodeset v(xdut.xcompar.xr1p.dt)=0
.nodeset v(xdut.xcompar.xr2n.dt)=0
.nodeset v(xdut.xcompar.xr2p.dt)=0
.nodeset v(xdut.xcompar.xrdelay.dt)=0
.nodeset v(xdut.xcompar.zero)=3.3
.nodeset v(xdut.xcore.xc1n1.1)={0.999515-0.000110905*nodeset_bit4-0.000177635*nodeset_bit5}
.nodeset v(xdut.xcore.xc1n2.1)={0.999515-0.000110905*nodeset_bit4-0.000177635*nodeset_bit5}
.nodeset v(xdut.xcore.xc1n3.1)={0.999515-0.000110905*nodeset_bit4-0.000177635*nodeset_bit5}
.nodeset v(xdut.xcore.xc1n4.1)={0.999515-0.000110905*nodeset_bit4-0.000177635*nodeset_bit5}
.nodeset v(xdut.xcore.xc1p1.1)={0.999515-0.000110905*nodeset_bit4-0.000177635*nodeset_bit5}
.nodeset v(xdut.xcore.xc1p2.1)={0.999515-0.000110905*nodeset_bit4-0.000177635*nodeset_bit5}
.nodeset v(xdut.xcore.xc1p3.1)={0.999515-0.000110905*nodeset_bit4-0.000177635*nodeset_bit5}
.nodeset v(xdut.xcore.xc1p4.1)={0.999515-0.000110905*nodeset_bit4-0.000177635*nodeset_bit5}
.nodeset v(xdut.xcore.xc2n1.1)={0.999069-0.000114167*nodeset_bit4-0.000182884*nodeset_bit5}
.nodeset v(xdut.xcore.xc2n2.1)={0.999069-0.000114167*nodeset_bit4-0.000182884*nodeset_bit5}
.nodeset v(xdut.xcore.xc2n3.1)={0.999069-0.000114167*nodeset_bit4-0.000182884*nodeset_bit5}
.nodeset v(xdut.xcore.xc2n4.1)={0.999069-0.000114167*nodeset_bit4-0.000182884*nodeset_bit5}
.nodeset v(xdut.xcore.xc2n5.1)={0.999069-0.000114167*nodeset_bit4-0.000182884*nodeset_bit5}
.nodeset v(xdut.xcore.xc2n6.1)={0.999069-0.000114167*nodeset_bit4-0.000182884*nodeset_bit5}
.nodeset v(xdut.xcore.xc2n7.1)={0.999069-0.000114167*nodeset_bit4-0.000182884*nodeset_bit5}
.nodeset v(xdut.xcore.xc2n8.1)={0.999069-0.000114167*nodeset_bit4-0.000182884*nodeset_bit5}
.nodeset v(xdut.xcore.xc2p1.1)={0.999069-0.000114167*nodeset_bit4-0.000182884*nodeset_bit5}
.nodeset v(xdut.xcore.xc2p2.1)={0.999069-0.000114167*nodeset_bit4-0.000182884*nodeset_bit5}
.nodeset v(xdut.xcore.xc2p3.1)={0.999069-0.000114167*nodeset_bit4-0.000182884*nodeset_bit5}
.nodeset v(xdut.xcore.xc2p4.1)={0.999069-0.000114167*nodeset_bit4-0.000182884*nodeset_bit5}
.nodeset v(xdut.xcore.xc2p5.1)={0.999069-0.000114167*nodeset_bit4-0.000182884*nodeset_bit5}
.nodeset v(xdut.xcore.xc2p6.1)={0.999069-0.000114167*nodeset_bit4-0.000182884*nodeset_bit5}
.nodeset v(xdut.xcore.xc2p7.1)={0.999069-0.000114167*nodeset_bit4-0.000182884*nodeset_bit5}
.nodeset v(xdut.xcore.xc2p8.1)={0.999069-0.000114167*nodeset_bit4-0.000182884*nodeset_bit5}
.nodeset v(xdut.xcore.xota1.cm)=0.998688
.nodeset v(xdut.xcore.xota1.cmfb)=1.25259
.nodeset v(xdut.xcore.xota1.cref)=1.24933
.nodeset v(xdut.xcore.xota1.ctail)=1.88215
.nodeset v(xdut.xcore.xota1.d1n)={0.762599+0.000123471*nodeset_bit3+0.000247215*nodeset_bit4+0.000494573*nodeset_bit5}
.nodeset v(xdut.xcore.xota1.d1p)={0.762599+0.000123471*nodeset_bit3+0.000247215*nodeset_bit4+0.000494573*nodeset_bit5}
.nodeset v(xdut.xcore.xota1.sn1)=0.998709
.nodeset v(xdut.xcore.xota1.sn10)=0.998692
.nodeset v(xdut.xcore.xota1.sn11)=0.998691
.nodeset v(xdut.xcore.xota1.sn12)=0.99869
.nodeset v(xdut.xcore.xota1.sn13)=0.998689
.nodeset v(xdut.xcore.xota1.sn14)=0.998689
.nodeset v(xdut.xcore.xota1.sn15)=0.998688
.nodeset v(xdut.xcore.xota1.sn2)=0.998706
.nodeset v(xdut.xcore.xota1.sn3)=0.998704
.nodeset v(xdut.xcore.xota1.sn4)=0.998702
.nodeset v(xdut.xcore.xota1.sn5)=0.9987
.nodeset v(xdut.xcore.xota1.sn6)=0.998698
.nodeset v(xdut.xcore.xota1.sn7)=0.998696
.nodeset v(xdut.xcore.xota1.sn8)=0.998694
.nodeset v(xdut.xcore.xota1.sn9)=0.998693
.nodeset v(xdut.xcore.xota1.sp1)=0.998709
.nodeset v(xdut.xcore.xota1.sp10)=0.998692
.nodeset v(xdut.xcore.xota1.sp11)=0.998691
.nodeset v(xdut.xcore.xota1.sp12)=0.99869
.nodeset v(xdut.xcore.xota1.sp13)=0.998689
.nodeset v(xdut.xcore.xota1.sp14)=0.998689
.nodeset v(xdut.xcore.xota1.sp15)=0.998688
.nodeset v(xdut.xcore.xota1.sp2)=0.998706
.nodeset v(xdut.xcore.xota1.sp3)=0.998704
.nodeset v(xdut.xcore.xota1.sp4)=0.998702
.nodeset v(xdut.xcore.xota1.sp5)=0.9987
.nodeset v(xdut.xcore.xota1.sp6)=0.998698
.nodeset v(xdut.xcore.xota1.sp7)=0.998696
.nodeset v(xdut.xcore.xota1.sp8)=0.998694
.nodeset v(xdut.xcore.xota1.sp9)=0.998693
.nodeset v(xdut.xcore.xota1.tail)={1.75147-0.000110646*nodeset_bit4-0.000177159*nodeset_bit5}
.nodeset v(xdut.xcore.xota1.xccn.1)={0.762599+0.000123471*nodeset_bit3+0.000247215*nodeset_bit4+0.000494573*nodeset_bit5}
.nodeset v(xdut.xcore.xota1.xccp.1)={0.762599+0.000123471*nodeset_bit3+0.000247215*nodeset_bit4+0.000494573*nodeset_bit5}
.nodeset v(xdut.xcore.xota1.xcsn.1)=0.998712
.nodeset v(xdut.xcore.xota1.xcsp.1)=0.998712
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
.nodeset v(xdut.xcore.xota1.zn)={0.762599+0.000123471*nodeset_bit3+0.000247215*nodeset_bit4+0.000494573*nodeset_bit5}
.nodeset v(xdut.xcore.xota1.zp)={0.762599+0.000123471*nodeset_bit3+0.000247215*nodeset_bit4+0.000494573*nodeset_bit5}
.nodeset v(xdut.xcore.xota2.cm)=0.998684
.nodeset v(xdut.xcore.xota2.cmfb)=1.25259
.nodeset v(xdut.xcore.xota2.cref)=1.24932
.nodeset v(xdut.xcore.xota2.ctail)=1.88215
.nodeset v(xdut.xcore.xota2.d1n)={0.761672+0.000126699*nodeset_bit4+0.000253564*nodeset_bit5}
.nodeset v(xdut.xcore.xota2.d1p)={0.761672+0.000126699*nodeset_bit4+0.000253564*nodeset_bit5}
.nodeset v(xdut.xcore.xota2.sn1)=0.998705
.nodeset v(xdut.xcore.xota2.sn10)=0.998687
.nodeset v(xdut.xcore.xota2.sn11)=0.998686
.nodeset v(xdut.xcore.xota2.sn12)=0.998685
.nodeset v(xdut.xcore.xota2.sn13)=0.998685
.nodeset v(xdut.xcore.xota2.sn14)=0.998684
.nodeset v(xdut.xcore.xota2.sn15)=0.998684
.nodeset v(xdut.xcore.xota2.sn2)=0.998702
.nodeset v(xdut.xcore.xota2.sn3)=0.9987
.nodeset v(xdut.xcore.xota2.sn4)=0.998697
.nodeset v(xdut.xcore.xota2.sn5)=0.998695
.nodeset v(xdut.xcore.xota2.sn6)=0.998693
.nodeset v(xdut.xcore.xota2.sn7)=0.998692
.nodeset v(xdut.xcore.xota2.sn8)=0.99869
.nodeset v(xdut.xcore.xota2.sn9)=0.998689
.nodeset v(xdut.xcore.xota2.sp1)=0.998705
.nodeset v(xdut.xcore.xota2.sp10)=0.998687
.nodeset v(xdut.xcore.xota2.sp11)=0.998686
.nodeset v(xdut.xcore.xota2.sp12)=0.998685
.nodeset v(xdut.xcore.xota2.sp13)=0.998685
.nodeset v(xdut.xcore.xota2.sp14)=0.998684
.nodeset v(xdut.xcore.xota2.sp15)=0.998684
.nodeset v(xdut.xcore.xota2.sp2)=0.998702
.nodeset v(xdut.xcore.xota2.sp3)=0.9987
.nodeset v(xdut.xcore.xota2.sp4)=0.998697
.nodeset v(xdut.xcore.xota2.sp5)=0.998695
.nodeset v(xdut.xcore.xota2.sp6)=0.998693
.nodeset v(xdut.xcore.xota2.sp7)=0.998692
.nodeset v(xdut.xcore.xota2.sp8)=0.99869
.nodeset v(xdut.xcore.xota2.sp9)=0.998689
.nodeset v(xdut.xcore.xota2.tail)={1.75102-0.00011398*nodeset_bit4-0.000182554*nodeset_bit5}
.nodeset v(xdut.xcore.xota2.xccn.1)={0.761672+0.000126699*nodeset_bit4+0.000253564*nodeset_bit5}
.nodeset v(xdut.xcore.xota2.xccp.1)={0.761672+0.000126699*nodeset_bit4+0.000253564*nodeset_bit5}
.nodeset v(xdut.xcore.xota2.xcsn.1)=0.998708
.nodeset v(xdut.xcore.xota2.xcsp.1)=0.998708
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
.nodeset v(xdut.xcore.xota2.zn)={0.761672+0.000126699*nodeset_bit4+0.000253564*nodeset_bit5}
.nodeset v(xdut.xcore.xota2.zp)={0.761672+0.000126699*nodeset_bit4+0.000253564*nodeset_bit5}
.nodeset v(xdut.xdac.b0)={1.25536+0.0156143*nodeset_bit0+0.00398392*nodeset_bit1+0.00398393*nodeset_bit2+0.00398392*nodeset_bit3+0.00398392*nodeset_bit4+0.00398392*nodeset_bit5}
.nodeset v(xdut.xdac.b1)={1.2784+0.00271768*nodeset_bit0+0.0143751*nodeset_bit1+0.00271768*nodeset_bit2+0.00271768*nodeset_bit3+0.00271768*nodeset_bit4+0.00271768*nodeset_bit5}
.nodeset v(xdut.xdac.b2)={1.30412+0.00197005*nodeset_bit0+0.00197005*nodeset_bit1+0.0137523*nodeset_bit2+0.00197005*nodeset_bit3+0.00197005*nodeset_bit4+0.00197005*nodeset_bit5}
.nodeset v(xdut.xdac.b3)={1.33443+0.00157891*nodeset_bit0+0.00157891*nodeset_bit1+0.00157891*nodeset_bit2+0.0136733*nodeset_bit3+0.00157891*nodeset_bit4+0.00157891*nodeset_bit5}
.nodeset v(xdut.xdac.b4)={1.37193+0.00136871*nodeset_bit0+0.00136871*nodeset_bit1+0.00136871*nodeset_bit2+0.00136871*nodeset_bit3+0.0141988*nodeset_bit4+0.00136871*nodeset_bit5}
.nodeset v(xdut.xdac.b5)={1.4202+0.00111725*nodeset_bit0+0.00111725*nodeset_bit1+0.00111725*nodeset_bit2+0.00111725*nodeset_bit3+0.00111725*nodeset_bit4+0.0159265*nodeset_bit5}
.nodeset v(xdut.xdac.dn0)={3.3-3.3*nodeset_bit0}
.nodeset v(xdut.xdac.dn1)={3.3-3.3*nodeset_bit1}
.nodeset v(xdut.xdac.dn2)={3.3-3.3*nodeset_bit2}
.nodeset v(xdut.xdac.dn3)={3.3-3.3*nodeset_bit3}
.nodeset v(xdut.xdac.dn4)={3.3-3.3*nodeset_bit4}
.nodeset v(xdut.xdac.dn5)={3.3-3.3*nodeset_bit5}
.nodeset v(xdut.xdac.nd0m)={0.125586+0.00104817*nodeset_bit0+0.0020965*nodeset_bit1+0.00419309*nodeset_bit2+0.00838613*nodeset_bit3+0.0167718*nodeset_bit4+0.0335421*nodeset_bit5}
.nodeset v(xdut.xdac.nd0s)={0.251171+0.00209634*nodeset_bit0+0.004193*nodeset_bit1+0.00838619*nodeset_bit2+0.0167723*nodeset_bit3+0.0335437*nodeset_bit4+0.0670843*nodeset_bit5}
.nodeset v(xdut.xdac.nd1m)={0.125586+0.00104817*nodeset_bit0+0.0020965*nodeset_bit1+0.00419309*nodeset_bit2+0.00838613*nodeset_bit3+0.0167718*nodeset_bit4+0.0335421*nodeset_bit5}
.nodeset v(xdut.xdac.nd1s)={0.251171+0.00209634*nodeset_bit0+0.004193*nodeset_bit1+0.00838619*nodeset_bit2+0.0167723*nodeset_bit3+0.0335437*nodeset_bit4+0.0670843*nodeset_bit5}
.nodeset v(xdut.xdac.nd2m)={0.125586+0.00104817*nodeset_bit0+0.0020965*nodeset_bit1+0.00419309*nodeset_bit2+0.00838613*nodeset_bit3+0.0167718*nodeset_bit4+0.0335421*nodeset_bit5}
.nodeset v(xdut.xdac.nd2s)={0.251171+0.00209634*nodeset_bit0+0.004193*nodeset_bit1+0.00838619*nodeset_bit2+0.0167723*nodeset_bit3+0.0335437*nodeset_bit4+0.0670843*nodeset_bit5}
.nodeset v(xdut.xdac.nd3m)={0.125586+0.00104817*nodeset_bit0+0.0020965*nodeset_bit1+0.00419309*nodeset_bit2+0.00838613*nodeset_bit3+0.0167718*nodeset_bit4+0.0335421*nodeset_bit5}
.nodeset v(xdut.xdac.nd3s)={0.251171+0.00209634*nodeset_bit0+0.004193*nodeset_bit1+0.00838619*nodeset_bit2+0.0167723*nodeset_bit3+0.0335437*nodeset_bit4+0.0670843*nodeset_bit5}
.nodeset v(xdut.xdac.nf0m)={0.12596+0.00104587*nodeset_bit0+0.00209398*nodeset_bit1+0.00419009*nodeset_bit2+0.00838204*nodeset_bit3+0.016765*nodeset_bit4+0.0335281*nodeset_bit5}
.nodeset v(xdut.xdac.nf0s)={0.25192+0.00209175*nodeset_bit0+0.00418795*nodeset_bit1+0.00838019*nodeset_bit2+0.0167641*nodeset_bit3+0.0335301*nodeset_bit4+0.0670563*nodeset_bit5}
.nodeset v(xdut.xdac.nf1m)={0.12596+0.00104587*nodeset_bit0+0.00209398*nodeset_bit1+0.00419009*nodeset_bit2+0.00838204*nodeset_bit3+0.016765*nodeset_bit4+0.0335281*nodeset_bit5}
.nodeset v(xdut.xdac.nf1s)={0.25192+0.00209175*nodeset_bit0+0.00418795*nodeset_bit1+0.00838019*nodeset_bit2+0.0167641*nodeset_bit3+0.0335301*nodeset_bit4+0.0670563*nodeset_bit5}
.nodeset v(xdut.xdac.nf2m)={0.12596+0.00104587*nodeset_bit0+0.00209398*nodeset_bit1+0.00419009*nodeset_bit2+0.00838204*nodeset_bit3+0.016765*nodeset_bit4+0.0335281*nodeset_bit5}
.nodeset v(xdut.xdac.nf2s)={0.25192+0.00209175*nodeset_bit0+0.00418795*nodeset_bit1+0.00838019*nodeset_bit2+0.0167641*nodeset_bit3+0.0335301*nodeset_bit4+0.0670563*nodeset_bit5}
.nodeset v(xdut.xdac.nf3m)={0.12596+0.00104587*nodeset_bit0+0.00209398*nodeset_bit1+0.00419009*nodeset_bit2+0.00838204*nodeset_bit3+0.016765*nodeset_bit4+0.0335281*nodeset_bit5}
.nodeset v(xdut.xdac.nf3s)={0.25192+0.00209175*nodeset_bit0+0.00418795*nodeset_bit1+0.00838019*nodeset_bit2+0.0167641*nodeset_bit3+0.0335301*nodeset_bit4+0.0670563*nodeset_bit5}
.nodeset v(xdut.xdac.ns1n0m)={0.125565+0.00104475*nodeset_bit0+0.00209152*nodeset_bit1+0.00418498*nodeset_bit2+0.00837168*nodeset_bit3+0.0167443*nodeset_bit4+0.033487*nodeset_bit5}
.nodeset v(xdut.xdac.ns1n0s)={0.251131+0.00208949*nodeset_bit0+0.00418304*nodeset_bit1+0.00836997*nodeset_bit2+0.0167434*nodeset_bit3+0.0334886*nodeset_bit4+0.0669741*nodeset_bit5}
.nodeset v(xdut.xdac.ns1n1m)={0.125565+0.00104475*nodeset_bit0+0.00209152*nodeset_bit1+0.00418498*nodeset_bit2+0.00837168*nodeset_bit3+0.0167443*nodeset_bit4+0.033487*nodeset_bit5}
.nodeset v(xdut.xdac.ns1n1s)={0.251131+0.00208949*nodeset_bit0+0.00418304*nodeset_bit1+0.00836997*nodeset_bit2+0.0167434*nodeset_bit3+0.0334886*nodeset_bit4+0.0669741*nodeset_bit5}
.nodeset v(xdut.xdac.ns1n2m)={0.125565+0.00104475*nodeset_bit0+0.00209152*nodeset_bit1+0.00418498*nodeset_bit2+0.00837168*nodeset_bit3+0.0167443*nodeset_bit4+0.033487*nodeset_bit5}
.nodeset v(xdut.xdac.ns1n2s)={0.251131+0.00208949*nodeset_bit0+0.00418304*nodeset_bit1+0.00836997*nodeset_bit2+0.0167434*nodeset_bit3+0.0334886*nodeset_bit4+0.0669741*nodeset_bit5}
.nodeset v(xdut.xdac.ns1p0m)={0.125565+0.00104475*nodeset_bit0+0.00209152*nodeset_bit1+0.00418498*nodeset_bit2+0.00837168*nodeset_bit3+0.0167443*nodeset_bit4+0.033487*nodeset_bit5}
.nodeset v(xdut.xdac.ns1p0s)={0.251131+0.00208949*nodeset_bit0+0.00418304*nodeset_bit1+0.00836997*nodeset_bit2+0.0167434*nodeset_bit3+0.0334886*nodeset_bit4+0.0669741*nodeset_bit5}
.nodeset v(xdut.xdac.ns1p1m)={0.125565+0.00104475*nodeset_bit0+0.00209152*nodeset_bit1+0.00418498*nodeset_bit2+0.00837168*nodeset_bit3+0.0167443*nodeset_bit4+0.033487*nodeset_bit5}
.nodeset v(xdut.xdac.ns1p1s)={0.251131+0.00208949*nodeset_bit0+0.00418304*nodeset_bit1+0.00836997*nodeset_bit2+0.0167434*nodeset_bit3+0.0334886*nodeset_bit4+0.0669741*nodeset_bit5}
.nodeset v(xdut.xdac.ns1p2m)={0.125565+0.00104475*nodeset_bit0+0.00209152*nodeset_bit1+0.00418498*nodeset_bit2+0.00837168*nodeset_bit3+0.0167443*nodeset_bit4+0.033487*nodeset_bit5}
.nodeset v(xdut.xdac.ns1p2s)={0.251131+0.00208949*nodeset_bit0+0.00418304*nodeset_bit1+0.00836997*nodeset_bit2+0.0167434*nodeset_bit3+0.0334886*nodeset_bit4+0.0669741*nodeset_bit5}
.nodeset v(xdut.xdac.ns2n0m)={0.125565+0.00104474*nodeset_bit0+0.00209152*nodeset_bit1+0.00418498*nodeset_bit2+0.00837166*nodeset_bit3+0.0167443*nodeset_bit4+0.033487*nodeset_bit5}
.nodeset v(xdut.xdac.ns2n0s)={0.25113+0.00208949*nodeset_bit0+0.00418303*nodeset_bit1+0.00836996*nodeset_bit2+0.0167433*nodeset_bit3+0.0334886*nodeset_bit4+0.066974*nodeset_bit5}
.nodeset v(xdut.xdac.ns2p0m)={0.125565+0.00104474*nodeset_bit0+0.00209152*nodeset_bit1+0.00418498*nodeset_bit2+0.00837166*nodeset_bit3+0.0167443*nodeset_bit4+0.033487*nodeset_bit5}
.nodeset v(xdut.xdac.ns2p0s)={0.25113+0.00208949*nodeset_bit0+0.00418303*nodeset_bit1+0.00836996*nodeset_bit2+0.0167433*nodeset_bit3+0.0334886*nodeset_bit4+0.066974*nodeset_bit5}
.nodeset v(xdut.xdac.pd0s)={3.216-0.000697707*nodeset_bit0-0.00139608*nodeset_bit1-0.00279278*nodeset_bit2-0.00558603*nodeset_bit3-0.0111721*nodeset_bit4-0.0223429*nodeset_bit5}
.nodeset v(xdut.xdac.pd1s)={3.216-0.000697707*nodeset_bit0-0.00139608*nodeset_bit1-0.00279278*nodeset_bit2-0.00558603*nodeset_bit3-0.0111721*nodeset_bit4-0.0223429*nodeset_bit5}
.nodeset v(xdut.xdac.pd2s)={3.216-0.000697707*nodeset_bit0-0.00139608*nodeset_bit1-0.00279278*nodeset_bit2-0.00558603*nodeset_bit3-0.0111721*nodeset_bit4-0.0223429*nodeset_bit5}
.nodeset v(xdut.xdac.pd3s)={3.216-0.000697707*nodeset_bit0-0.00139608*nodeset_bit1-0.00279278*nodeset_bit2-0.00558603*nodeset_bit3-0.0111721*nodeset_bit4-0.0223429*nodeset_bit5}
.nodeset v(xdut.xdac.pd4s)={3.216-0.000697707*nodeset_bit0-0.00139608*nodeset_bit1-0.00279278*nodeset_bit2-0.00558603*nodeset_bit3-0.0111721*nodeset_bit4-0.0223429*nodeset_bit5}
.nodeset v(xdut.xdac.pd5s)={3.216-0.000697707*nodeset_bit0-0.00139608*nodeset_bit1-0.00279278*nodeset_bit2-0.00558603*nodeset_bit3-0.0111721*nodeset_bit4-0.0223429*nodeset_bit5}
.nodeset v(xdut.xdac.pg)={2.50839-0.000959045*nodeset_bit0-0.00245083*nodeset_bit1-0.00542532*nodeset_bit2-0.0113393*nodeset_bit3-0.0230366*nodeset_bit4-0.0459699*nodeset_bit5}
.nodeset v(xdut.xdac.pm00s)={3.2159-0.000690547*nodeset_bit0-0.00138765*nodeset_bit1-0.00278175*nodeset_bit2-0.00556955*nodeset_bit3-0.0111438*nodeset_bit4-0.0222869*nodeset_bit5}
.nodeset v(xdut.xdac.pm01s)={3.2159-0.000690547*nodeset_bit0-0.00138765*nodeset_bit1-0.00278175*nodeset_bit2-0.00556955*nodeset_bit3-0.0111438*nodeset_bit4-0.0222869*nodeset_bit5}
.nodeset v(xdut.xdac.pm02s)={3.2159-0.000690547*nodeset_bit0-0.00138765*nodeset_bit1-0.00278175*nodeset_bit2-0.00556955*nodeset_bit3-0.0111438*nodeset_bit4-0.0222869*nodeset_bit5}
.nodeset v(xdut.xdac.pm03s)={3.2159-0.000690547*nodeset_bit0-0.00138765*nodeset_bit1-0.00278175*nodeset_bit2-0.00556955*nodeset_bit3-0.0111438*nodeset_bit4-0.0222869*nodeset_bit5}
.nodeset v(xdut.xdac.pm04s)={3.2159-0.000690547*nodeset_bit0-0.00138765*nodeset_bit1-0.00278175*nodeset_bit2-0.00556955*nodeset_bit3-0.0111438*nodeset_bit4-0.0222869*nodeset_bit5}
.nodeset v(xdut.xdac.pm05s)={3.2159-0.000690547*nodeset_bit0-0.00138765*nodeset_bit1-0.00278175*nodeset_bit2-0.00556955*nodeset_bit3-0.0111438*nodeset_bit4-0.0222869*nodeset_bit5}
.nodeset v(xdut.xdac.pm10s)={3.2159-0.000690547*nodeset_bit0-0.00138765*nodeset_bit1-0.00278175*nodeset_bit2-0.00556955*nodeset_bit3-0.0111438*nodeset_bit4-0.0222869*nodeset_bit5}
.nodeset v(xdut.xdac.pm11s)={3.2159-0.000690547*nodeset_bit0-0.00138765*nodeset_bit1-0.00278175*nodeset_bit2-0.00556955*nodeset_bit3-0.0111438*nodeset_bit4-0.0222869*nodeset_bit5}
.nodeset v(xdut.xdac.pm12s)={3.2159-0.000690547*nodeset_bit0-0.00138765*nodeset_bit1-0.00278175*nodeset_bit2-0.00556955*nodeset_bit3-0.0111438*nodeset_bit4-0.0222869*nodeset_bit5}
.nodeset v(xdut.xdac.pm13s)={3.2159-0.000690547*nodeset_bit0-0.00138765*nodeset_bit1-0.00278175*nodeset_bit2-0.00556955*nodeset_bit3-0.0111438*nodeset_bit4-0.0222869*nodeset_bit5}
.nodeset v(xdut.xdac.pm14s)={3.2159-0.000690547*nodeset_bit0-0.00138765*nodeset_bit1-0.00278175*nodeset_bit2-0.00556955*nodeset_bit3-0.0111438*nodeset_bit4-0.0222869*nodeset_bit5}
.nodeset v(xdut.xdac.pm15s)={3.2159-0.000690547*nodeset_bit0-0.00138765*nodeset_bit1-0.00278175*nodeset_bit2-0.00556955*nodeset_bit3-0.0111438*nodeset_bit4-0.0222869*nodeset_bit5}
.nodeset v(xdut.xdac.pm20s)={3.2159-0.000690552*nodeset_bit0-0.00138766*nodeset_bit1-0.00278175*nodeset_bit2-0.00556956*nodeset_bit3-0.0111438*nodeset_bit4-0.0222869*nodeset_bit5}
.nodeset v(xdut.xdac.pm21s)={3.2159-0.000690552*nodeset_bit0-0.00138766*nodeset_bit1-0.00278175*nodeset_bit2-0.00556956*nodeset_bit3-0.0111438*nodeset_bit4-0.0222869*nodeset_bit5}
.nodeset v(xdut.xdac.pm22s)={3.2159-0.000690552*nodeset_bit0-0.00138766*nodeset_bit1-0.00278175*nodeset_bit2-0.00556956*nodeset_bit3-0.0111438*nodeset_bit4-0.0222869*nodeset_bit5}
.nodeset v(xdut.xdac.pm23s)={3.2159-0.000690552*nodeset_bit0-0.00138766*nodeset_bit1-0.00278175*nodeset_bit2-0.00556956*nodeset_bit3-0.0111438*nodeset_bit4-0.0222869*nodeset_bit5}
.nodeset v(xdut.xdac.pm24s)={3.2159-0.000690552*nodeset_bit0-0.00138766*nodeset_bit1-0.00278175*nodeset_bit2-0.00556956*nodeset_bit3-0.0111438*nodeset_bit4-0.0222869*nodeset_bit5}
.nodeset v(xdut.xdac.pm25s)={3.2159-0.000690552*nodeset_bit0-0.00138766*nodeset_bit1-0.00278175*nodeset_bit2-0.00556956*nodeset_bit3-0.0111438*nodeset_bit4-0.0222869*nodeset_bit5}
.nodeset v(xdut.xdac.pm30s)={3.2159-0.000690552*nodeset_bit0-0.00138766*nodeset_bit1-0.00278175*nodeset_bit2-0.00556956*nodeset_bit3-0.0111438*nodeset_bit4-0.0222869*nodeset_bit5}
.nodeset v(xdut.xdac.pm31s)={3.2159-0.000690552*nodeset_bit0-0.00138766*nodeset_bit1-0.00278175*nodeset_bit2-0.00556956*nodeset_bit3-0.0111438*nodeset_bit4-0.0222869*nodeset_bit5}
.nodeset v(xdut.xdac.pm32s)={3.2159-0.000690552*nodeset_bit0-0.00138766*nodeset_bit1-0.00278175*nodeset_bit2-0.00556956*nodeset_bit3-0.0111438*nodeset_bit4-0.0222869*nodeset_bit5}
.nodeset v(xdut.xdac.pm33s)={3.2159-0.000690552*nodeset_bit0-0.00138766*nodeset_bit1-0.00278175*nodeset_bit2-0.00556956*nodeset_bit3-0.0111438*nodeset_bit4-0.0222869*nodeset_bit5}
.nodeset v(xdut.xdac.pm34s)={3.2159-0.000690552*nodeset_bit0-0.00138766*nodeset_bit1-0.00278175*nodeset_bit2-0.00556956*nodeset_bit3-0.0111438*nodeset_bit4-0.0222869*nodeset_bit5}
.nodeset v(xdut.xdac.pm35s)={3.2159-0.000690552*nodeset_bit0-0.00138766*nodeset_bit1-0.00278175*nodeset_bit2-0.00556956*nodeset_bit3-0.0111438*nodeset_bit4-0.0222869*nodeset_bit5}
.nodeset v(xdut.xdac.sum)={1.05326+0.0026241*nodeset_bit0+0.00615795*nodeset_bit1+0.0132108*nodeset_bit2+0.0272588*nodeset_bit3+0.055138*nodeset_bit4+0.110117*nodeset_bit5}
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
.nodeset v(xdut.xinject.dump)=0.0486735
.nodeset v(xdut.xinject.nb1[0])=6.21524e-10
.nodeset v(xdut.xinject.nb1[1])=6.21524e-10
.nodeset v(xdut.xinject.nb1[2])=6.21524e-10
.nodeset v(xdut.xinject.nb1[3])=6.21524e-10
.nodeset v(xdut.xinject.nb1[4])=6.21524e-10
.nodeset v(xdut.xinject.nb1[5])=6.21524e-10
.nodeset v(xdut.xinject.nb1[6])=6.21524e-10
.nodeset v(xdut.xinject.nb1[7])=6.21524e-10
.nodeset v(xdut.xinject.nb2[0])=9.99205e-11
.nodeset v(xdut.xinject.nb2[1])=9.99205e-11
.nodeset v(xdut.xinject.nb2[2])=9.99205e-11
.nodeset v(xdut.xinject.nb2[3])=9.99205e-11
.nodeset v(xdut.xinject.nb2[4])=9.99205e-11
.nodeset v(xdut.xinject.nb2[5])=9.99205e-11
.nodeset v(xdut.xinject.nb2[6])=9.99205e-11
.nodeset v(xdut.xinject.nb2[7])=9.99205e-11
.nodeset v(xdut.xinject.ng)=3.76608e-09
.nodeset v(xdut.xinject.nh1[0])=0.00371583
.nodeset v(xdut.xinject.nh1[1])=0.00371583
.nodeset v(xdut.xinject.nh1[2])=0.00371583
.nodeset v(xdut.xinject.nh1[3])=0.00371583
.nodeset v(xdut.xinject.nh1[4])=0.00371583
.nodeset v(xdut.xinject.nh1[5])=0.00371583
.nodeset v(xdut.xinject.nh1[6])=0.00371583
.nodeset v(xdut.xinject.nh1[7])=0.00371583
.nodeset v(xdut.xinject.nh1[8])=0.00371583
.nodeset v(xdut.xinject.nh2[0])=0.000558592
.nodeset v(xdut.xinject.nh2[1])=0.000558592
.nodeset v(xdut.xinject.nh2[2])=0.000558592
.nodeset v(xdut.xinject.nh2[3])=0.000558592
.nodeset v(xdut.xinject.nh2[4])=0.000558592
.nodeset v(xdut.xinject.nh2[5])=0.000558592
.nodeset v(xdut.xinject.nh2[6])=0.000558592
.nodeset v(xdut.xinject.nh2[7])=0.000558592
.nodeset v(xdut.xinject.nh2[8])=0.000558592
.nodeset v(xdut.xinject.nk1[0])=0.00845527
.nodeset v(xdut.xinject.nk1[1])=0.00845527
.nodeset v(xdut.xinject.nk2[0])=0.00235019
.nodeset v(xdut.xinject.nk2[1])=0.00235019
.nodeset v(xdut.xinject.nl1[0])=0.00503868
.nodeset v(xdut.xinject.nl1[1])=0.00503868
.nodeset v(xdut.xinject.nl1[2])=0.00503868
.nodeset v(xdut.xinject.nl1[3])=0.00503868
.nodeset v(xdut.xinject.nl1[4])=0.00503868
.nodeset v(xdut.xinject.nl1[5])=0.00503868
.nodeset v(xdut.xinject.nl1[6])=0.00503868
.nodeset v(xdut.xinject.nl2[0])=0.000739786
.nodeset v(xdut.xinject.nl2[1])=0.000739786
.nodeset v(xdut.xinject.nl2[2])=0.000739786
.nodeset v(xdut.xinject.nl2[3])=0.000739786
.nodeset v(xdut.xinject.nl2[4])=0.000739786
.nodeset v(xdut.xinject.nl2[5])=0.000739786
.nodeset v(xdut.xinject.nl2[6])=0.000739786
.nodeset v(xdut.xinject.nsh)=0.0486735
.nodeset v(xdut.xinject.nsl)={0.999515-0.000110905*nodeset_bit4-0.000177635*nodeset_bit5}
.nodeset v(xdut.xinject.nz)=0.0486735
.nodeset v(xdut.xinject.pd[0])=0.270437
.nodeset v(xdut.xinject.pd[10])=0.270437
.nodeset v(xdut.xinject.pd[11])=0.270437
.nodeset v(xdut.xinject.pd[12])=0.270437
.nodeset v(xdut.xinject.pd[1])=0.270437
.nodeset v(xdut.xinject.pd[2])=0.270437
.nodeset v(xdut.xinject.pd[3])=0.270437
.nodeset v(xdut.xinject.pd[4])=0.270437
.nodeset v(xdut.xinject.pd[5])=0.270437
.nodeset v(xdut.xinject.pd[6])=0.270437
.nodeset v(xdut.xinject.pd[7])=0.270437
.nodeset v(xdut.xinject.pd[8])=0.270437
.nodeset v(xdut.xinject.pd[9])=0.270437
.nodeset v(xdut.xinject.pg)=3.3
.nodeset v(xdut.xinject.ph[0])=0.268224
.nodeset v(xdut.xinject.ph[1])=0.268224
.nodeset v(xdut.xinject.ph[2])=0.268224
.nodeset v(xdut.xinject.ph[3])=0.268224
.nodeset v(xdut.xinject.ph[4])=0.268224
.nodeset v(xdut.xinject.ph[5])=0.268224
.nodeset v(xdut.xinject.ph[6])=0.268224
.nodeset v(xdut.xinject.ph[7])=0.268224
.nodeset v(xdut.xinject.ph[8])=0.268224
.nodeset v(xdut.xinject.pk[0])=0.26795
.nodeset v(xdut.xinject.pk[1])=0.26795
.nodeset v(xdut.xinject.pl[0])=0.268453
.nodeset v(xdut.xinject.pl[1])=0.268453
.nodeset v(xdut.xinject.pl[2])=0.268453
.nodeset v(xdut.xinject.pl[3])=0.268453
.nodeset v(xdut.xinject.pl[4])=0.268453
.nodeset v(xdut.xinject.pl[5])=0.268453
.nodeset v(xdut.xinject.pl[6])=0.268453
.nodeset v(xdut.xinject.psh)=0.544245
.nodeset v(xdut.xinject.psl)={0.95694+0.000264218*nodeset_bit0+0.000150529*nodeset_bit1-0.000217457*nodeset_bit3-0.000524404*nodeset_bit4-0.000823772*nodeset_bit5}
.nodeset v(xdut.xinject.pt[0])=0.267923
.nodeset v(xdut.xinject.pt[1])=0.267923
.nodeset v(xdut.xinject.pt[2])=0.267923
.nodeset v(xdut.xinject.pt[3])=0.267923
.nodeset v(xdut.xinject.pt[4])=0.267923
.nodeset v(xdut.xinject.pt[5])=0.267923
.nodeset v(xdut.xinject.pt[6])=0.267923
.nodeset v(xdut.xinject.pt[7])=0.267923
.nodeset v(xdut.xinject.pz)=0.00224205
.nodeset v(xdut.xshift0.a)={3.29999-3.28634*nodeset_bit0}
.nodeset v(xdut.xshift0.xrpu.dt)=0
.nodeset v(xdut.xshift1.a)={3.29999-3.28634*nodeset_bit1}
.nodeset v(xdut.xshift1.xrpu.dt)=0
.nodeset v(xdut.xshift2.a)={3.29999-3.28634*nodeset_bit2}
.nodeset v(xdut.xshift2.xrpu.dt)=0
.nodeset v(xdut.xshift3.a)={3.29999-3.28634*nodeset_bit3}
.nodeset v(xdut.xshift3.xrpu.dt)=0
.nodeset v(xdut.xshift4.a)={3.29999-3.28634*nodeset_bit4}
.nodeset v(xdut.xshift4.xrpu.dt)=0
.nodeset v(xdut.xshift5.a)={3.29999-3.28634*nodeset_bit5}
.nodeset v(xdut.xshift5.xrpu.dt)=0
.nodeset v(xdut.xshiftcd.a)=3.3
.nodeset v(xdut.xshiftcd.b)=1.12082e-10
.nodeset v(xdut.xshiftcd.in_b)=1.2
.nodeset v(xdut.xshiftce.a)=3.3
.nodeset v(xdut.xshiftce.b)=1.12082e-10
.nodeset v(xdut.xshiftce.in_b)=1.2
.nodeset v(xdut.xshiftcs.a)=3.3
.nodeset v(xdut.xshiftcs.b)=1.12082e-10
.nodeset v(xdut.xshiftcs.in_b)=1.2
.nodeset v(xdut.xshiften.a)=3.3
.nodeset v(xdut.xshiften.b)=1.12082e-10
.nodeset v(xdut.xshiften.in_b)=1.2
.nodeset v(xdut.xshifthn.a)=3.3
.nodeset v(xdut.xshifthn.b)=1.12082e-10
.nodeset v(xdut.xshifthn.in_b)=1.2
.nodeset v(xdut.xshifthp.a)=3.3
.nodeset v(xdut.xshifthp.b)=1.12082e-10
.nodeset v(xdut.xshifthp.in_b)=1.2
.nodeset v(xdut.xshiftl.a)=3.3
.nodeset v(xdut.xshiftl.b)=1.12082e-10
.nodeset v(xdut.xshiftl.in_b)=1.2
.nodeset v(xdut.xshiftout.mid)=3.3
.nodeset v(xdut.y1n)=0.998712
.nodeset v(xdut.y1p)=0.998712
