* ss_cold: nodesets fitted on the code bits, typed by tools/nodesets.py
.param nodeset_bit0={floor(code/1)-2*floor(code/2)}
.param nodeset_bit1={floor(code/2)-2*floor(code/4)}
.param nodeset_bit2={floor(code/4)-2*floor(code/8)}
.param nodeset_bit3={floor(code/8)-2*floor(code/16)}
.param nodeset_bit4={floor(code/16)-2*floor(code/32)}
.param nodeset_bit5={floor(code/32)-2*floor(code/64)}
.nodeset v(inn)=1.00002
.nodeset v(inp)=1.00002
.nodeset v(iref)=1.4189
.nodeset v(outn)={0.998887+0.000100116*nodeset_bit4+0.000106671*nodeset_bit5}
.nodeset v(outp)=0.999068
.nodeset v(xdut.cd)=2.74635e-12
.nodeset v(xdut.cd_b)=3
.nodeset v(xdut.cen)=7.84085e-10
.nodeset v(xdut.cen_b)=3
.nodeset v(xdut.cmp)=3.93844e-12
.nodeset v(xdut.cmp_b)=3
.nodeset v(xdut.cs)=2.60905e-12
.nodeset v(xdut.cs_b)=3
.nodeset v(xdut.d0)={-3.55846e-09+3*nodeset_bit0}
.nodeset v(xdut.d1)={-3.55849e-09+3*nodeset_bit1}
.nodeset v(xdut.d2)={-3.55849e-09+3*nodeset_bit2}
.nodeset v(xdut.d3)={-3.55848e-09+3*nodeset_bit3}
.nodeset v(xdut.d4)={-3.5585e-09+3*nodeset_bit4}
.nodeset v(xdut.d5)={-3.55851e-09+3*nodeset_bit5}
.nodeset v(xdut.ib1)=1.85322
.nodeset v(xdut.ib2)=1.85322
.nodeset v(xdut.icmp)=1.18718e-10
.nodeset v(xdut.iped)=1.74331
.nodeset v(xdut.itone)=1.1719e-10
.nodeset v(xdut.iu)=2.05794
.nodeset v(xdut.m0)={2.09281+0.00732758*nodeset_bit0+0.0147609*nodeset_bit1+0.029642*nodeset_bit2+0.0594011*nodeset_bit3+0.118935*nodeset_bit4+0.23796*nodeset_bit5}
.nodeset v(xdut.m1)={2.09276+0.00728651*nodeset_bit0+0.0147427*nodeset_bit1+0.0296374*nodeset_bit2+0.0594294*nodeset_bit3+0.118981*nodeset_bit4+0.238002*nodeset_bit5}
.nodeset v(xdut.m2)={2.0925+0.00732293*nodeset_bit0+0.0147783*nodeset_bit1+0.0296585*nodeset_bit2+0.0594034*nodeset_bit3+0.118904*nodeset_bit4+0.237933*nodeset_bit5}
.nodeset v(xdut.m3)={2.09243+0.00728249*nodeset_bit0+0.0147651*nodeset_bit1+0.0296233*nodeset_bit2+0.0594068*nodeset_bit3+0.118979*nodeset_bit4+0.237999*nodeset_bit5}
.nodeset v(xdut.ten)=2.61263e-12
.nodeset v(xdut.ten_b)=3
.nodeset v(xdut.thn)=-3.64516e-10
.nodeset v(xdut.thn_b)=3
.nodeset v(xdut.thp)=-7.33847e-10
.nodeset v(xdut.thp_b)=3
.nodeset v(xdut.tl)=-3.81993e-10
.nodeset v(xdut.tl_b)=3
.nodeset v(xdut.vci)=0.999973
.nodeset v(xdut.x1n)={0.999542-0.000114469*nodeset_bit5}
.nodeset v(xdut.x1p)={0.999542-0.000114564*nodeset_bit5}
.nodeset v(xdut.x2n)={0.999286-0.000137122*nodeset_bit4-0.000177461*nodeset_bit5}
.nodeset v(xdut.x2p)={0.999285-0.000136512*nodeset_bit4-0.000176945*nodeset_bit5}
.nodeset v(xdut.xbias.bn1)=0.280493
.nodeset v(xdut.xbias.bn2)=0.186995
.nodeset v(xdut.xbias.bn3)=0.0934976
.nodeset v(xdut.xbias.bn_s)=0.373991
.nodeset v(xdut.xbias.cm)=1.00245
.nodeset v(xdut.xbias.ib1_m)=0.180167
.nodeset v(xdut.xbias.ib1_s)=0.360335
.nodeset v(xdut.xbias.ib2_m)=0.180167
.nodeset v(xdut.xbias.ib2_s)=0.360335
.nodeset v(xdut.xbias.icmp_m)=5.48767e-11
.nodeset v(xdut.xbias.icmp_s)=1.0976e-10
.nodeset v(xdut.xbias.itone_m)=5.41703e-11
.nodeset v(xdut.xbias.itone_s)=1.08347e-10
.nodeset v(xdut.xbias.n1_s)=0.518574
.nodeset v(xdut.xbias.n1s1)=0.259287
.nodeset v(xdut.xbias.n2_s)=0.518946
.nodeset v(xdut.xbias.n2s1)=0.259473
.nodeset v(xdut.xbias.p2_s)=2.48141
.nodeset v(xdut.xbias.p2s1)=2.7407
.nodeset v(xdut.xbias.p_copy)=1.55452
.nodeset v(xdut.xbias.p_d1)=2.07148
.nodeset v(xdut.xbias.p_gate)=1.44657
.nodeset v(xdut.xbias.p_s)=2.48174
.nodeset v(xdut.xbias.p_tail)=1.07621
.nodeset v(xdut.xbias.p_top)=2.03894
.nodeset v(xdut.xbias.pb)=2.00882
.nodeset v(xdut.xbias.ps1)=2.74087
.nodeset v(xdut.xbias.pt1)=0.372299
.nodeset v(xdut.xbias.pt2)=0.319113
.nodeset v(xdut.xbias.pt3)=0.265927
.nodeset v(xdut.xbias.pt4)=0.212741
.nodeset v(xdut.xbias.pt5)=0.159556
.nodeset v(xdut.xbias.pt6)=0.10637
.nodeset v(xdut.xbias.pt7)=0.0531852
.nodeset v(xdut.xbias.pt_s)=0.425485
.nodeset v(xdut.xbias.ref_m)=0.179827
.nodeset v(xdut.xbias.ref_s)=0.359655
.nodeset v(xdut.xbias.rep_g)=2.04228
.nodeset v(xdut.xbias.rep_m)=1.03946
.nodeset v(xdut.xbias.rq1)=1.77982
.nodeset v(xdut.xbias.rq2)=1.52069
.nodeset v(xdut.xbias.rq3)=1.26157
.nodeset v(xdut.xbias.ru1)=0.298712
.nodeset v(xdut.xbias.ru2)=0.23897
.nodeset v(xdut.xbias.ru3)=0.179227
.nodeset v(xdut.xbias.ru4)=0.119485
.nodeset v(xdut.xbias.ru5)=0.0597423
.nodeset v(xdut.xbias.s_d1)=0.74888
.nodeset v(xdut.xbias.s_gate)=0.215199
.nodeset v(xdut.xbias.s_tail)=1.82019
.nodeset v(xdut.xbias.u_d1)=0.746995
.nodeset v(xdut.xbias.u_fb)=0.358455
.nodeset v(xdut.xbias.u_gate)=1.14301
.nodeset v(xdut.xbias.u_tail)=1.69671
.nodeset v(xdut.xbias.xcp.1)=3
.nodeset v(xdut.xbias.xcs.1)=0.215199
.nodeset v(xdut.xbias.xcu.1)=1.14301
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
.nodeset v(xdut.xcompar.common_b)=1.56357e-11
.nodeset v(xdut.xcompar.delayed)=7.94058e-12
.nodeset v(xdut.xcompar.early)=3
.nodeset v(xdut.xcompar.g1n)={0.047936-0.00755806*nodeset_bit0-0.00510127*nodeset_bit1-0.00609242*nodeset_bit2-0.00676619*nodeset_bit3-0.0126803*nodeset_bit4-0.00875689*nodeset_bit5}
.nodeset v(xdut.xcompar.g1p)={0.047936-0.00755806*nodeset_bit0-0.00510127*nodeset_bit1-0.00609242*nodeset_bit2-0.00676619*nodeset_bit3-0.0126803*nodeset_bit4-0.00875689*nodeset_bit5}
.nodeset v(xdut.xcompar.g2n)={0.047936-0.00755806*nodeset_bit0-0.00510127*nodeset_bit1-0.00609242*nodeset_bit2-0.00676619*nodeset_bit3-0.0126803*nodeset_bit4-0.00875688*nodeset_bit5}
.nodeset v(xdut.xcompar.g2p)={0.047936-0.00755806*nodeset_bit0-0.00510127*nodeset_bit1-0.00609242*nodeset_bit2-0.00676619*nodeset_bit3-0.0126803*nodeset_bit4-0.00875688*nodeset_bit5}
.nodeset v(xdut.xcompar.g3n)={0.047936-0.00755806*nodeset_bit0-0.00510127*nodeset_bit1-0.00609242*nodeset_bit2-0.00676619*nodeset_bit3-0.0126803*nodeset_bit4-0.00875689*nodeset_bit5}
.nodeset v(xdut.xcompar.g3p)={0.047936-0.00755806*nodeset_bit0-0.00510127*nodeset_bit1-0.00609242*nodeset_bit2-0.00676619*nodeset_bit3-0.0126803*nodeset_bit4-0.00875689*nodeset_bit5}
.nodeset v(xdut.xcompar.idle)=3
.nodeset v(xdut.xcompar.latchn)=1.40558e-15
.nodeset v(xdut.xcompar.latchp)=1.34304e-15
.nodeset v(xdut.xcompar.ltail)={0.279046-0.044064*nodeset_bit0-0.0290221*nodeset_bit1-0.0351082*nodeset_bit2-0.0392314*nodeset_bit3-0.0750319*nodeset_bit4-0.0513547*nodeset_bit5}
.nodeset v(xdut.xcompar.net1)=3
.nodeset v(xdut.xcompar.net2)=1.747
.nodeset v(xdut.xcompar.net3)=3
.nodeset v(xdut.xcompar.net4)={2.224+0.00497959*nodeset_bit0+0.00497958*nodeset_bit1+0.00497957*nodeset_bit2+0.00497957*nodeset_bit3+0.0049798*nodeset_bit4+0.0049796*nodeset_bit5}
.nodeset v(xdut.xcompar.net5)=7.81909e-12
.nodeset v(xdut.xcompar.net6)={0.00097764+0.000326655*nodeset_bit0+0.000224682*nodeset_bit1+0.000265815*nodeset_bit2+0.000293779*nodeset_bit3+0.000539917*nodeset_bit4+0.00037646*nodeset_bit5}
.nodeset v(xdut.xcompar.o1n)=-1.28702e-07
.nodeset v(xdut.xcompar.o1p)=-1.28702e-07
.nodeset v(xdut.xcompar.o2n)=-8.43799e-08
.nodeset v(xdut.xcompar.o2p)=-8.43799e-08
.nodeset v(xdut.xcompar.q)=2.68126e-12
.nodeset v(xdut.xcompar.q_b)=3
.nodeset v(xdut.xcompar.reset)=3
.nodeset v(xdut.xcompar.strobe)=7.93896e-12
.nodeset v(xdut.xcompar.tail1)={0.140061-0.0220877*nodeset_bit0-0.0146781*nodeset_bit1-0.0176738*nodeset_bit2-0.0197051*nodeset_bit3-0.037398*nodeset_bit4-0.0256857*nodeset_bit5}
.nodeset v(xdut.xcompar.tail2)={0.393569-0.0621076*nodeset_bit0-0.0411537*nodeset_bit1-0.0496009*nodeset_bit2-0.0553491*nodeset_bit3-0.105731*nodeset_bit4-0.0723376*nodeset_bit5}
.nodeset v(xdut.xcompar.timer)=7.9127e-12
.nodeset v(xdut.xcompar.trackn)={0.0628847-0.0096023*nodeset_bit0-0.00648335*nodeset_bit1-0.00774353*nodeset_bit2-0.0085986*nodeset_bit3-0.0160825*nodeset_bit4-0.0111223*nodeset_bit5}
.nodeset v(xdut.xcompar.trackp)={0.0628649-0.00960092*nodeset_bit0-0.00647678*nodeset_bit1-0.00773874*nodeset_bit2-0.00859553*nodeset_bit3-0.016083*nodeset_bit4-0.0111188*nodeset_bit5}
.nodeset v(xdut.xcompar.vref)={0.047936-0.00755806*nodeset_bit0-0.00510127*nodeset_bit1-0.00609242*nodeset_bit2-0.00676619*nodeset_bit3-0.0126803*nodeset_bit4-0.00875689*nodeset_bit5}
.nodeset v(xdut.xcompar.xcc2n.1)={0.047936-0.00755806*nodeset_bit0-0.00510127*nodeset_bit1-0.00609242*nodeset_bit2-0.00676619*nodeset_bit3-0.0126803*nodeset_bit4-0.00875688*nodeset_bit5}
.nodeset v(xdut.xcompar.xcc2p.1)={0.047936-0.00755806*nodeset_bit0-0.00510127*nodeset_bit1-0.00609242*nodeset_bit2-0.00676619*nodeset_bit3-0.0126803*nodeset_bit4-0.00875688*nodeset_bit5}
.nodeset v(xdut.xcompar.xcc3n.1)={0.047936-0.00755806*nodeset_bit0-0.00510127*nodeset_bit1-0.00609242*nodeset_bit2-0.00676619*nodeset_bit3-0.0126803*nodeset_bit4-0.00875689*nodeset_bit5}
.nodeset v(xdut.xcompar.xcc3p.1)={0.047936-0.00755806*nodeset_bit0-0.00510127*nodeset_bit1-0.00609242*nodeset_bit2-0.00676619*nodeset_bit3-0.0126803*nodeset_bit4-0.00875689*nodeset_bit5}
.nodeset v(xdut.xcompar.xcdelay.1)=7.94058e-12
.nodeset v(xdut.xcompar.xcref.1)={0.047936-0.00755806*nodeset_bit0-0.00510127*nodeset_bit1-0.00609242*nodeset_bit2-0.00676619*nodeset_bit3-0.0126803*nodeset_bit4-0.00875689*nodeset_bit5}
.nodeset v(xdut.xcompar.xcsn.1)={0.047936-0.00755806*nodeset_bit0-0.00510127*nodeset_bit1-0.00609242*nodeset_bit2-0.00676619*nodeset_bit3-0.0126803*nodeset_bit4-0.00875689*nodeset_bit5}
.nodeset v(xdut.xcompar.xcsp.1)={0.047936-0.00755806*nodeset_bit0-0.00510127*nodeset_bit1-0.00609242*nodeset_bit2-0.00676619*nodeset_bit3-0.0126803*nodeset_bit4-0.00875689*nodeset_bit5}
.nodeset v(xdut.xcompar.xctimer.1)=7.9127e-12
.nodeset v(xdut.xcompar.xn)=-1.00463e-09
.nodeset v(xdut.xcompar.xp)=-1.00463e-09
.nodeset v(xdut.xcompar.xr1n.dt)=0
.nodeset v(xdut.xcompar.xr1p.dt)=0
.nodeset v(xdut.xcompar.xr2n.dt)=0
.nodeset v(xdut.xcompar.xr2p.dt)=0
.nodeset v(xdut.xcompar.xrdelay.dt)=0
.nodeset v(xdut.xcompar.zero)=3
.nodeset v(xdut.xcore.xc1n1.1)={0.999542-0.000114564*nodeset_bit5}
.nodeset v(xdut.xcore.xc1n2.1)={0.999542-0.000114564*nodeset_bit5}
.nodeset v(xdut.xcore.xc1n3.1)={0.999542-0.000114564*nodeset_bit5}
.nodeset v(xdut.xcore.xc1n4.1)={0.999542-0.000114564*nodeset_bit5}
.nodeset v(xdut.xcore.xc1p1.1)={0.999542-0.000114469*nodeset_bit5}
.nodeset v(xdut.xcore.xc1p2.1)={0.999542-0.000114469*nodeset_bit5}
.nodeset v(xdut.xcore.xc1p3.1)={0.999542-0.000114469*nodeset_bit5}
.nodeset v(xdut.xcore.xc1p4.1)={0.999542-0.000114469*nodeset_bit5}
.nodeset v(xdut.xcore.xc2n1.1)={0.999285-0.000136512*nodeset_bit4-0.000176945*nodeset_bit5}
.nodeset v(xdut.xcore.xc2n2.1)={0.999285-0.000136512*nodeset_bit4-0.000176945*nodeset_bit5}
.nodeset v(xdut.xcore.xc2n3.1)={0.999285-0.000136512*nodeset_bit4-0.000176945*nodeset_bit5}
.nodeset v(xdut.xcore.xc2n4.1)={0.999285-0.000136512*nodeset_bit4-0.000176945*nodeset_bit5}
.nodeset v(xdut.xcore.xc2n5.1)={0.999285-0.000136512*nodeset_bit4-0.000176945*nodeset_bit5}
.nodeset v(xdut.xcore.xc2n6.1)={0.999285-0.000136512*nodeset_bit4-0.000176945*nodeset_bit5}
.nodeset v(xdut.xcore.xc2n7.1)={0.999285-0.000136512*nodeset_bit4-0.000176945*nodeset_bit5}
.nodeset v(xdut.xcore.xc2n8.1)={0.999285-0.000136512*nodeset_bit4-0.000176945*nodeset_bit5}
.nodeset v(xdut.xcore.xc2p1.1)={0.999286-0.000137122*nodeset_bit4-0.000177461*nodeset_bit5}
.nodeset v(xdut.xcore.xc2p2.1)={0.999286-0.000137122*nodeset_bit4-0.000177461*nodeset_bit5}
.nodeset v(xdut.xcore.xc2p3.1)={0.999286-0.000137122*nodeset_bit4-0.000177461*nodeset_bit5}
.nodeset v(xdut.xcore.xc2p4.1)={0.999286-0.000137122*nodeset_bit4-0.000177461*nodeset_bit5}
.nodeset v(xdut.xcore.xc2p5.1)={0.999286-0.000137122*nodeset_bit4-0.000177461*nodeset_bit5}
.nodeset v(xdut.xcore.xc2p6.1)={0.999286-0.000137122*nodeset_bit4-0.000177461*nodeset_bit5}
.nodeset v(xdut.xcore.xc2p7.1)={0.999286-0.000137122*nodeset_bit4-0.000177461*nodeset_bit5}
.nodeset v(xdut.xcore.xc2p8.1)={0.999286-0.000137122*nodeset_bit4-0.000177461*nodeset_bit5}
.nodeset v(xdut.xcore.xota1.cm)=0.998936
.nodeset v(xdut.xcore.xota1.cmfb)=1.29969
.nodeset v(xdut.xcore.xota1.cref)=1.29719
.nodeset v(xdut.xcore.xota1.ctail)=1.98108
.nodeset v(xdut.xcore.xota1.d1n)={0.846604+0.000114387*nodeset_bit3+0.000230447*nodeset_bit4+0.00045892*nodeset_bit5}
.nodeset v(xdut.xcore.xota1.d1p)={0.846609+0.00011293*nodeset_bit3+0.000225164*nodeset_bit4+0.000454282*nodeset_bit5}
.nodeset v(xdut.xcore.xota1.sn1)=0.998914
.nodeset v(xdut.xcore.xota1.sn10)=0.998918
.nodeset v(xdut.xcore.xota1.sn11)=0.99892
.nodeset v(xdut.xcore.xota1.sn12)=0.998923
.nodeset v(xdut.xcore.xota1.sn13)=0.998925
.nodeset v(xdut.xcore.xota1.sn14)=0.998929
.nodeset v(xdut.xcore.xota1.sn15)=0.998932
.nodeset v(xdut.xcore.xota1.sn2)=0.998914
.nodeset v(xdut.xcore.xota1.sn3)=0.998913
.nodeset v(xdut.xcore.xota1.sn4)=0.998913
.nodeset v(xdut.xcore.xota1.sn5)=0.998913
.nodeset v(xdut.xcore.xota1.sn6)=0.998913
.nodeset v(xdut.xcore.xota1.sn7)=0.998914
.nodeset v(xdut.xcore.xota1.sn8)=0.998915
.nodeset v(xdut.xcore.xota1.sn9)=0.998917
.nodeset v(xdut.xcore.xota1.sp1)=0.999035
.nodeset v(xdut.xcore.xota1.sp10)=0.998966
.nodeset v(xdut.xcore.xota1.sp11)=0.99896
.nodeset v(xdut.xcore.xota1.sp12)=0.998955
.nodeset v(xdut.xcore.xota1.sp13)=0.998949
.nodeset v(xdut.xcore.xota1.sp14)=0.998944
.nodeset v(xdut.xcore.xota1.sp15)=0.99894
.nodeset v(xdut.xcore.xota1.sp2)=0.999026
.nodeset v(xdut.xcore.xota1.sp3)=0.999017
.nodeset v(xdut.xcore.xota1.sp4)=0.999009
.nodeset v(xdut.xcore.xota1.sp5)=0.999001
.nodeset v(xdut.xcore.xota1.sp6)=0.998993
.nodeset v(xdut.xcore.xota1.sp7)=0.998986
.nodeset v(xdut.xcore.xota1.sp8)=0.998979
.nodeset v(xdut.xcore.xota1.sp9)=0.998972
.nodeset v(xdut.xcore.xota1.tail)={1.86667-0.000114151*nodeset_bit5}
.nodeset v(xdut.xcore.xota1.xccn.1)={0.846609+0.000113186*nodeset_bit3+0.000225181*nodeset_bit4+0.000454311*nodeset_bit5}
.nodeset v(xdut.xcore.xota1.xccp.1)={0.846604+0.000114132*nodeset_bit3+0.000230428*nodeset_bit4+0.00045889*nodeset_bit5}
.nodeset v(xdut.xcore.xota1.xcsn.1)=0.998916
.nodeset v(xdut.xcore.xota1.xcsp.1)=0.999045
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
.nodeset v(xdut.xcore.xota1.zn)={0.846609+0.000113186*nodeset_bit3+0.000225181*nodeset_bit4+0.000454311*nodeset_bit5}
.nodeset v(xdut.xcore.xota1.zp)={0.846604+0.000114132*nodeset_bit3+0.000230428*nodeset_bit4+0.00045889*nodeset_bit5}
.nodeset v(xdut.xcore.xota2.cm)=0.998933
.nodeset v(xdut.xcore.xota2.cmfb)=1.29969
.nodeset v(xdut.xcore.xota2.cref)=1.29719
.nodeset v(xdut.xcore.xota2.ctail)=1.98108
.nodeset v(xdut.xcore.xota2.d1n)={0.845556+0.000118364*nodeset_bit4+0.000235301*nodeset_bit5}
.nodeset v(xdut.xcore.xota2.d1p)={0.845558+0.000116726*nodeset_bit4+0.000233696*nodeset_bit5}
.nodeset v(xdut.xcore.xota2.sn1)={0.998887+0.000102304*nodeset_bit5}
.nodeset v(xdut.xcore.xota2.sn10)=0.998905
.nodeset v(xdut.xcore.xota2.sn11)=0.998908
.nodeset v(xdut.xcore.xota2.sn12)=0.998913
.nodeset v(xdut.xcore.xota2.sn13)=0.998917
.nodeset v(xdut.xcore.xota2.sn14)=0.998922
.nodeset v(xdut.xcore.xota2.sn15)=0.998927
.nodeset v(xdut.xcore.xota2.sn2)=0.998887
.nodeset v(xdut.xcore.xota2.sn3)=0.998888
.nodeset v(xdut.xcore.xota2.sn4)=0.998889
.nodeset v(xdut.xcore.xota2.sn5)=0.998891
.nodeset v(xdut.xcore.xota2.sn6)=0.998893
.nodeset v(xdut.xcore.xota2.sn7)=0.998895
.nodeset v(xdut.xcore.xota2.sn8)=0.998898
.nodeset v(xdut.xcore.xota2.sn9)=0.998901
.nodeset v(xdut.xcore.xota2.sp1)=0.999057
.nodeset v(xdut.xcore.xota2.sp10)=0.998974
.nodeset v(xdut.xcore.xota2.sp11)=0.998966
.nodeset v(xdut.xcore.xota2.sp12)=0.998959
.nodeset v(xdut.xcore.xota2.sp13)=0.998952
.nodeset v(xdut.xcore.xota2.sp14)=0.998945
.nodeset v(xdut.xcore.xota2.sp15)=0.998939
.nodeset v(xdut.xcore.xota2.sp2)=0.999046
.nodeset v(xdut.xcore.xota2.sp3)=0.999036
.nodeset v(xdut.xcore.xota2.sp4)=0.999026
.nodeset v(xdut.xcore.xota2.sp5)=0.999017
.nodeset v(xdut.xcore.xota2.sp6)=0.999008
.nodeset v(xdut.xcore.xota2.sp7)=0.998999
.nodeset v(xdut.xcore.xota2.sp8)=0.99899
.nodeset v(xdut.xcore.xota2.sp9)=0.998982
.nodeset v(xdut.xcore.xota2.tail)={1.86641-0.000136625*nodeset_bit4-0.000176908*nodeset_bit5}
.nodeset v(xdut.xcore.xota2.xccn.1)={0.845558+0.000116526*nodeset_bit4+0.000233527*nodeset_bit5}
.nodeset v(xdut.xcore.xota2.xccp.1)={0.845555+0.000118569*nodeset_bit4+0.000235475*nodeset_bit5}
.nodeset v(xdut.xcore.xota2.xcsn.1)={0.998887+0.000100116*nodeset_bit4+0.000106671*nodeset_bit5}
.nodeset v(xdut.xcore.xota2.xcsp.1)=0.999068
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
.nodeset v(xdut.xcore.xota2.zn)={0.845558+0.000116526*nodeset_bit4+0.000233527*nodeset_bit5}
.nodeset v(xdut.xcore.xota2.zp)={0.845555+0.000118569*nodeset_bit4+0.000235475*nodeset_bit5}
.nodeset v(xdut.xdac.b0)={1.29328+0.0251318*nodeset_bit0+0.0133982*nodeset_bit1+0.0133982*nodeset_bit2+0.0133982*nodeset_bit3+0.0133982*nodeset_bit4+0.0133982*nodeset_bit5}
.nodeset v(xdut.xdac.b1)={1.31373+0.0108435*nodeset_bit0+0.0226372*nodeset_bit1+0.0108435*nodeset_bit2+0.0108435*nodeset_bit3+0.0108435*nodeset_bit4+0.0108435*nodeset_bit5}
.nodeset v(xdut.xdac.b2)={1.33719+0.00842222*nodeset_bit0+0.00842222*nodeset_bit1+0.0204232*nodeset_bit2+0.00842222*nodeset_bit3+0.00842222*nodeset_bit4+0.00842222*nodeset_bit5}
.nodeset v(xdut.xdac.b3)={1.3652+0.00628852*nodeset_bit0+0.00628852*nodeset_bit1+0.00628852*nodeset_bit2+0.0187814*nodeset_bit3+0.00628852*nodeset_bit4+0.00628852*nodeset_bit5}
.nodeset v(xdut.xdac.b4)={1.39988+0.00457307*nodeset_bit0+0.00457307*nodeset_bit1+0.00457307*nodeset_bit2+0.00457307*nodeset_bit3+0.0182706*nodeset_bit4+0.00457307*nodeset_bit5}
.nodeset v(xdut.xdac.b5)={1.44456+0.0030551*nodeset_bit0+0.0030551*nodeset_bit1+0.0030551*nodeset_bit2+0.0030551*nodeset_bit3+0.0030551*nodeset_bit4+0.0203987*nodeset_bit5}
.nodeset v(xdut.xdac.dn0)={3-3*nodeset_bit0}
.nodeset v(xdut.xdac.dn1)={3-3*nodeset_bit1}
.nodeset v(xdut.xdac.dn2)={3-3*nodeset_bit2}
.nodeset v(xdut.xdac.dn3)={3-3*nodeset_bit3}
.nodeset v(xdut.xdac.dn4)={3-3*nodeset_bit4}
.nodeset v(xdut.xdac.dn5)={3-3*nodeset_bit5}
.nodeset v(xdut.xdac.nd0m)={0.136398+0.000929881*nodeset_bit0+0.00186448*nodeset_bit1+0.00373366*nodeset_bit2+0.00747185*nodeset_bit3+0.0149478*nodeset_bit4+0.0298985*nodeset_bit5}
.nodeset v(xdut.xdac.nd0s)={0.272796+0.00185975*nodeset_bit0+0.00372895*nodeset_bit1+0.00746731*nodeset_bit2+0.0149437*nodeset_bit3+0.0298957*nodeset_bit4+0.0597971*nodeset_bit5}
.nodeset v(xdut.xdac.nd1m)={0.136398+0.000929881*nodeset_bit0+0.00186448*nodeset_bit1+0.00373366*nodeset_bit2+0.00747185*nodeset_bit3+0.0149478*nodeset_bit4+0.0298985*nodeset_bit5}
.nodeset v(xdut.xdac.nd1s)={0.272796+0.00185975*nodeset_bit0+0.00372895*nodeset_bit1+0.00746731*nodeset_bit2+0.0149437*nodeset_bit3+0.0298957*nodeset_bit4+0.0597971*nodeset_bit5}
.nodeset v(xdut.xdac.nd2m)={0.136398+0.000929881*nodeset_bit0+0.00186448*nodeset_bit1+0.00373366*nodeset_bit2+0.00747185*nodeset_bit3+0.0149478*nodeset_bit4+0.0298985*nodeset_bit5}
.nodeset v(xdut.xdac.nd2s)={0.272796+0.00185975*nodeset_bit0+0.00372895*nodeset_bit1+0.00746731*nodeset_bit2+0.0149437*nodeset_bit3+0.0298957*nodeset_bit4+0.0597971*nodeset_bit5}
.nodeset v(xdut.xdac.nd3m)={0.136398+0.000929881*nodeset_bit0+0.00186448*nodeset_bit1+0.00373366*nodeset_bit2+0.00747185*nodeset_bit3+0.0149478*nodeset_bit4+0.0298985*nodeset_bit5}
.nodeset v(xdut.xdac.nd3s)={0.272796+0.00185975*nodeset_bit0+0.00372895*nodeset_bit1+0.00746731*nodeset_bit2+0.0149437*nodeset_bit3+0.0298957*nodeset_bit4+0.0597971*nodeset_bit5}
.nodeset v(xdut.xdac.nf0m)={0.136655+0.000927927*nodeset_bit0+0.00186181*nodeset_bit1+0.00372953*nodeset_bit2+0.00746473*nodeset_bit3+0.0149344*nodeset_bit4+0.0298716*nodeset_bit5}
.nodeset v(xdut.xdac.nf0s)={0.273311+0.00185584*nodeset_bit0+0.00372361*nodeset_bit1+0.00745905*nodeset_bit2+0.0149295*nodeset_bit3+0.0298689*nodeset_bit4+0.0597432*nodeset_bit5}
.nodeset v(xdut.xdac.nf1m)={0.136655+0.000927927*nodeset_bit0+0.00186181*nodeset_bit1+0.00372953*nodeset_bit2+0.00746473*nodeset_bit3+0.0149344*nodeset_bit4+0.0298716*nodeset_bit5}
.nodeset v(xdut.xdac.nf1s)={0.273311+0.00185584*nodeset_bit0+0.00372361*nodeset_bit1+0.00745905*nodeset_bit2+0.0149295*nodeset_bit3+0.0298689*nodeset_bit4+0.0597432*nodeset_bit5}
.nodeset v(xdut.xdac.nf2m)={0.136655+0.000927927*nodeset_bit0+0.00186181*nodeset_bit1+0.00372953*nodeset_bit2+0.00746473*nodeset_bit3+0.0149344*nodeset_bit4+0.0298716*nodeset_bit5}
.nodeset v(xdut.xdac.nf2s)={0.273311+0.00185584*nodeset_bit0+0.00372361*nodeset_bit1+0.00745905*nodeset_bit2+0.0149295*nodeset_bit3+0.0298689*nodeset_bit4+0.0597432*nodeset_bit5}
.nodeset v(xdut.xdac.nf3m)={0.136655+0.000927927*nodeset_bit0+0.00186181*nodeset_bit1+0.00372953*nodeset_bit2+0.00746473*nodeset_bit3+0.0149344*nodeset_bit4+0.0298716*nodeset_bit5}
.nodeset v(xdut.xdac.nf3s)={0.273311+0.00185584*nodeset_bit0+0.00372361*nodeset_bit1+0.00745905*nodeset_bit2+0.0149295*nodeset_bit3+0.0298689*nodeset_bit4+0.0597432*nodeset_bit5}
.nodeset v(xdut.xdac.ns1n0m)={0.136315+0.000926943*nodeset_bit0+0.00185996*nodeset_bit1+0.00372596*nodeset_bit2+0.00745775*nodeset_bit3+0.0149207*nodeset_bit4+0.0298442*nodeset_bit5}
.nodeset v(xdut.xdac.ns1n0s)={0.27263+0.00185388*nodeset_bit0+0.00371992*nodeset_bit1+0.00745192*nodeset_bit2+0.0149155*nodeset_bit3+0.0298413*nodeset_bit4+0.0596885*nodeset_bit5}
.nodeset v(xdut.xdac.ns1n1m)={0.136315+0.000926943*nodeset_bit0+0.00185996*nodeset_bit1+0.00372596*nodeset_bit2+0.00745775*nodeset_bit3+0.0149207*nodeset_bit4+0.0298442*nodeset_bit5}
.nodeset v(xdut.xdac.ns1n1s)={0.27263+0.00185388*nodeset_bit0+0.00371992*nodeset_bit1+0.00745192*nodeset_bit2+0.0149155*nodeset_bit3+0.0298413*nodeset_bit4+0.0596885*nodeset_bit5}
.nodeset v(xdut.xdac.ns1n2m)={0.136315+0.000926943*nodeset_bit0+0.00185996*nodeset_bit1+0.00372596*nodeset_bit2+0.00745775*nodeset_bit3+0.0149207*nodeset_bit4+0.0298442*nodeset_bit5}
.nodeset v(xdut.xdac.ns1n2s)={0.27263+0.00185388*nodeset_bit0+0.00371992*nodeset_bit1+0.00745192*nodeset_bit2+0.0149155*nodeset_bit3+0.0298413*nodeset_bit4+0.0596885*nodeset_bit5}
.nodeset v(xdut.xdac.ns1p0m)={0.136315+0.000926943*nodeset_bit0+0.00185996*nodeset_bit1+0.00372596*nodeset_bit2+0.00745775*nodeset_bit3+0.0149207*nodeset_bit4+0.0298442*nodeset_bit5}
.nodeset v(xdut.xdac.ns1p0s)={0.27263+0.00185388*nodeset_bit0+0.00371992*nodeset_bit1+0.00745192*nodeset_bit2+0.0149155*nodeset_bit3+0.0298413*nodeset_bit4+0.0596885*nodeset_bit5}
.nodeset v(xdut.xdac.ns1p1m)={0.136315+0.000926943*nodeset_bit0+0.00185996*nodeset_bit1+0.00372596*nodeset_bit2+0.00745775*nodeset_bit3+0.0149207*nodeset_bit4+0.0298442*nodeset_bit5}
.nodeset v(xdut.xdac.ns1p1s)={0.27263+0.00185388*nodeset_bit0+0.00371992*nodeset_bit1+0.00745192*nodeset_bit2+0.0149155*nodeset_bit3+0.0298413*nodeset_bit4+0.0596885*nodeset_bit5}
.nodeset v(xdut.xdac.ns1p2m)={0.136315+0.000926943*nodeset_bit0+0.00185996*nodeset_bit1+0.00372596*nodeset_bit2+0.00745775*nodeset_bit3+0.0149207*nodeset_bit4+0.0298442*nodeset_bit5}
.nodeset v(xdut.xdac.ns1p2s)={0.27263+0.00185388*nodeset_bit0+0.00371992*nodeset_bit1+0.00745192*nodeset_bit2+0.0149155*nodeset_bit3+0.0298413*nodeset_bit4+0.0596885*nodeset_bit5}
.nodeset v(xdut.xdac.ns2n0m)={0.136315+0.000926933*nodeset_bit0+0.00186*nodeset_bit1+0.00372596*nodeset_bit2+0.00745772*nodeset_bit3+0.0149206*nodeset_bit4+0.0298442*nodeset_bit5}
.nodeset v(xdut.xdac.ns2n0s)={0.27263+0.00185386*nodeset_bit0+0.00371999*nodeset_bit1+0.00745192*nodeset_bit2+0.0149154*nodeset_bit3+0.0298412*nodeset_bit4+0.0596883*nodeset_bit5}
.nodeset v(xdut.xdac.ns2p0m)={0.136315+0.000926933*nodeset_bit0+0.00186*nodeset_bit1+0.00372596*nodeset_bit2+0.00745772*nodeset_bit3+0.0149206*nodeset_bit4+0.0298442*nodeset_bit5}
.nodeset v(xdut.xdac.ns2p0s)={0.27263+0.00185386*nodeset_bit0+0.00371999*nodeset_bit1+0.00745192*nodeset_bit2+0.0149154*nodeset_bit3+0.0298412*nodeset_bit4+0.0596883*nodeset_bit5}
.nodeset v(xdut.xdac.pd0s)={2.90889-0.000618334*nodeset_bit0-0.00124091*nodeset_bit1-0.00248601*nodeset_bit2-0.00497607*nodeset_bit3-0.00995576*nodeset_bit4-0.0199137*nodeset_bit5}
.nodeset v(xdut.xdac.pd1s)={2.90889-0.000618334*nodeset_bit0-0.00124091*nodeset_bit1-0.00248601*nodeset_bit2-0.00497607*nodeset_bit3-0.00995576*nodeset_bit4-0.0199137*nodeset_bit5}
.nodeset v(xdut.xdac.pd2s)={2.90889-0.000618334*nodeset_bit0-0.00124091*nodeset_bit1-0.00248601*nodeset_bit2-0.00497607*nodeset_bit3-0.00995576*nodeset_bit4-0.0199137*nodeset_bit5}
.nodeset v(xdut.xdac.pd3s)={2.90889-0.000618334*nodeset_bit0-0.00124091*nodeset_bit1-0.00248601*nodeset_bit2-0.00497607*nodeset_bit3-0.00995576*nodeset_bit4-0.0199137*nodeset_bit5}
.nodeset v(xdut.xdac.pd4s)={2.90889-0.000618334*nodeset_bit0-0.00124091*nodeset_bit1-0.00248601*nodeset_bit2-0.00497607*nodeset_bit3-0.00995576*nodeset_bit4-0.0199137*nodeset_bit5}
.nodeset v(xdut.xdac.pd5s)={2.90889-0.000618334*nodeset_bit0-0.00124091*nodeset_bit1-0.00248601*nodeset_bit2-0.00497607*nodeset_bit3-0.00995576*nodeset_bit4-0.0199137*nodeset_bit5}
.nodeset v(xdut.xdac.pg)={2.05992-0.000924413*nodeset_bit0-0.0021741*nodeset_bit1-0.00466831*nodeset_bit2-0.00963675*nodeset_bit3-0.0194981*nodeset_bit4-0.0389477*nodeset_bit5}
.nodeset v(xdut.xdac.pm00s)={2.90889-0.000607001*nodeset_bit0-0.0012278*nodeset_bit1-0.00246928*nodeset_bit2-0.00495183*nodeset_bit3-0.00991532*nodeset_bit4-0.0198353*nodeset_bit5}
.nodeset v(xdut.xdac.pm01s)={2.90889-0.000607001*nodeset_bit0-0.0012278*nodeset_bit1-0.00246928*nodeset_bit2-0.00495183*nodeset_bit3-0.00991532*nodeset_bit4-0.0198353*nodeset_bit5}
.nodeset v(xdut.xdac.pm02s)={2.90889-0.000607001*nodeset_bit0-0.0012278*nodeset_bit1-0.00246928*nodeset_bit2-0.00495183*nodeset_bit3-0.00991532*nodeset_bit4-0.0198353*nodeset_bit5}
.nodeset v(xdut.xdac.pm03s)={2.90889-0.000607001*nodeset_bit0-0.0012278*nodeset_bit1-0.00246928*nodeset_bit2-0.00495183*nodeset_bit3-0.00991532*nodeset_bit4-0.0198353*nodeset_bit5}
.nodeset v(xdut.xdac.pm04s)={2.90889-0.000607001*nodeset_bit0-0.0012278*nodeset_bit1-0.00246928*nodeset_bit2-0.00495183*nodeset_bit3-0.00991532*nodeset_bit4-0.0198353*nodeset_bit5}
.nodeset v(xdut.xdac.pm05s)={2.90889-0.000607001*nodeset_bit0-0.0012278*nodeset_bit1-0.00246928*nodeset_bit2-0.00495183*nodeset_bit3-0.00991532*nodeset_bit4-0.0198353*nodeset_bit5}
.nodeset v(xdut.xdac.pm10s)={2.90889-0.000607009*nodeset_bit0-0.00122781*nodeset_bit1-0.00246928*nodeset_bit2-0.00495182*nodeset_bit3-0.00991531*nodeset_bit4-0.0198353*nodeset_bit5}
.nodeset v(xdut.xdac.pm11s)={2.90889-0.000607009*nodeset_bit0-0.00122781*nodeset_bit1-0.00246928*nodeset_bit2-0.00495182*nodeset_bit3-0.00991531*nodeset_bit4-0.0198353*nodeset_bit5}
.nodeset v(xdut.xdac.pm12s)={2.90889-0.000607009*nodeset_bit0-0.00122781*nodeset_bit1-0.00246928*nodeset_bit2-0.00495182*nodeset_bit3-0.00991531*nodeset_bit4-0.0198353*nodeset_bit5}
.nodeset v(xdut.xdac.pm13s)={2.90889-0.000607009*nodeset_bit0-0.00122781*nodeset_bit1-0.00246928*nodeset_bit2-0.00495182*nodeset_bit3-0.00991531*nodeset_bit4-0.0198353*nodeset_bit5}
.nodeset v(xdut.xdac.pm14s)={2.90889-0.000607009*nodeset_bit0-0.00122781*nodeset_bit1-0.00246928*nodeset_bit2-0.00495182*nodeset_bit3-0.00991531*nodeset_bit4-0.0198353*nodeset_bit5}
.nodeset v(xdut.xdac.pm15s)={2.90889-0.000607009*nodeset_bit0-0.00122781*nodeset_bit1-0.00246928*nodeset_bit2-0.00495182*nodeset_bit3-0.00991531*nodeset_bit4-0.0198353*nodeset_bit5}
.nodeset v(xdut.xdac.pm20s)={2.90889-0.000607014*nodeset_bit0-0.00122781*nodeset_bit1-0.00246929*nodeset_bit2-0.00495184*nodeset_bit3-0.00991535*nodeset_bit4-0.0198354*nodeset_bit5}
.nodeset v(xdut.xdac.pm21s)={2.90889-0.000607014*nodeset_bit0-0.00122781*nodeset_bit1-0.00246929*nodeset_bit2-0.00495184*nodeset_bit3-0.00991535*nodeset_bit4-0.0198354*nodeset_bit5}
.nodeset v(xdut.xdac.pm22s)={2.90889-0.000607014*nodeset_bit0-0.00122781*nodeset_bit1-0.00246929*nodeset_bit2-0.00495184*nodeset_bit3-0.00991535*nodeset_bit4-0.0198354*nodeset_bit5}
.nodeset v(xdut.xdac.pm23s)={2.90889-0.000607014*nodeset_bit0-0.00122781*nodeset_bit1-0.00246929*nodeset_bit2-0.00495184*nodeset_bit3-0.00991535*nodeset_bit4-0.0198354*nodeset_bit5}
.nodeset v(xdut.xdac.pm24s)={2.90889-0.000607014*nodeset_bit0-0.00122781*nodeset_bit1-0.00246929*nodeset_bit2-0.00495184*nodeset_bit3-0.00991535*nodeset_bit4-0.0198354*nodeset_bit5}
.nodeset v(xdut.xdac.pm25s)={2.90889-0.000607014*nodeset_bit0-0.00122781*nodeset_bit1-0.00246929*nodeset_bit2-0.00495184*nodeset_bit3-0.00991535*nodeset_bit4-0.0198354*nodeset_bit5}
.nodeset v(xdut.xdac.pm30s)={2.90889-0.000607022*nodeset_bit0-0.00122781*nodeset_bit1-0.0024693*nodeset_bit2-0.00495184*nodeset_bit3-0.00991534*nodeset_bit4-0.0198354*nodeset_bit5}
.nodeset v(xdut.xdac.pm31s)={2.90889-0.000607022*nodeset_bit0-0.00122781*nodeset_bit1-0.0024693*nodeset_bit2-0.00495184*nodeset_bit3-0.00991534*nodeset_bit4-0.0198354*nodeset_bit5}
.nodeset v(xdut.xdac.pm32s)={2.90889-0.000607022*nodeset_bit0-0.00122781*nodeset_bit1-0.0024693*nodeset_bit2-0.00495184*nodeset_bit3-0.00991534*nodeset_bit4-0.0198354*nodeset_bit5}
.nodeset v(xdut.xdac.pm33s)={2.90889-0.000607022*nodeset_bit0-0.00122781*nodeset_bit1-0.0024693*nodeset_bit2-0.00495184*nodeset_bit3-0.00991534*nodeset_bit4-0.0198354*nodeset_bit5}
.nodeset v(xdut.xdac.pm34s)={2.90889-0.000607022*nodeset_bit0-0.00122781*nodeset_bit1-0.0024693*nodeset_bit2-0.00495184*nodeset_bit3-0.00991534*nodeset_bit4-0.0198354*nodeset_bit5}
.nodeset v(xdut.xdac.pm35s)={2.90889-0.000607022*nodeset_bit0-0.00122781*nodeset_bit1-0.0024693*nodeset_bit2-0.00495184*nodeset_bit3-0.00991534*nodeset_bit4-0.0198354*nodeset_bit5}
.nodeset v(xdut.xdac.sum)={1.19425+0.00243474*nodeset_bit0+0.00551529*nodeset_bit1+0.0116666*nodeset_bit2+0.0239306*nodeset_bit3+0.0483121*nodeset_bit4+0.0965386*nodeset_bit5}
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
.nodeset v(xdut.xinject.dump)={0.0986142-0.0153227*nodeset_bit0-0.007102*nodeset_bit1-0.0104244*nodeset_bit2-0.0126783*nodeset_bit3-0.03233*nodeset_bit4-0.0193182*nodeset_bit5}
.nodeset v(xdut.xinject.nb1[0])=-8.68327e-09
.nodeset v(xdut.xinject.nb1[1])=-8.68328e-09
.nodeset v(xdut.xinject.nb1[2])=-8.68328e-09
.nodeset v(xdut.xinject.nb1[3])=-8.6833e-09
.nodeset v(xdut.xinject.nb1[4])=-8.68328e-09
.nodeset v(xdut.xinject.nb1[5])=-8.68331e-09
.nodeset v(xdut.xinject.nb1[6])=-8.68328e-09
.nodeset v(xdut.xinject.nb1[7])=-8.68328e-09
.nodeset v(xdut.xinject.nb2[0])=-8.69268e-09
.nodeset v(xdut.xinject.nb2[1])=-8.69267e-09
.nodeset v(xdut.xinject.nb2[2])=-8.69266e-09
.nodeset v(xdut.xinject.nb2[3])=-8.69266e-09
.nodeset v(xdut.xinject.nb2[4])=-8.69265e-09
.nodeset v(xdut.xinject.nb2[5])=-8.69264e-09
.nodeset v(xdut.xinject.nb2[6])=-8.69267e-09
.nodeset v(xdut.xinject.nb2[7])=-8.69264e-09
.nodeset v(xdut.xinject.ng)=7.80961e-10
.nodeset v(xdut.xinject.nh1[0])=3.81068e-07
.nodeset v(xdut.xinject.nh1[1])=3.81068e-07
.nodeset v(xdut.xinject.nh1[2])=3.81068e-07
.nodeset v(xdut.xinject.nh1[3])=3.81068e-07
.nodeset v(xdut.xinject.nh1[4])=3.81068e-07
.nodeset v(xdut.xinject.nh1[5])=3.81068e-07
.nodeset v(xdut.xinject.nh1[6])=3.81068e-07
.nodeset v(xdut.xinject.nh1[7])=3.81068e-07
.nodeset v(xdut.xinject.nh1[8])=3.81068e-07
.nodeset v(xdut.xinject.nh2[0])=-8.63138e-09
.nodeset v(xdut.xinject.nh2[1])=-8.63138e-09
.nodeset v(xdut.xinject.nh2[2])=-8.63138e-09
.nodeset v(xdut.xinject.nh2[3])=-8.63138e-09
.nodeset v(xdut.xinject.nh2[4])=-8.63138e-09
.nodeset v(xdut.xinject.nh2[5])=-8.63138e-09
.nodeset v(xdut.xinject.nh2[6])=-8.63138e-09
.nodeset v(xdut.xinject.nh2[7])=-8.63138e-09
.nodeset v(xdut.xinject.nh2[8])=-8.63139e-09
.nodeset v(xdut.xinject.nk1[0])={0.0507885-0.00791027*nodeset_bit0-0.003651*nodeset_bit1-0.00537272*nodeset_bit2-0.00654043*nodeset_bit3-0.0167125*nodeset_bit4-0.00997924*nodeset_bit5}
.nodeset v(xdut.xinject.nk1[1])={0.0507885-0.00791027*nodeset_bit0-0.003651*nodeset_bit1-0.00537272*nodeset_bit2-0.00654043*nodeset_bit3-0.0167125*nodeset_bit4-0.00997924*nodeset_bit5}
.nodeset v(xdut.xinject.nk2[0])={0.050788-0.00791023*nodeset_bit0-0.003651*nodeset_bit1-0.00537271*nodeset_bit2-0.00654041*nodeset_bit3-0.0167124*nodeset_bit4-0.00997918*nodeset_bit5}
.nodeset v(xdut.xinject.nk2[1])={0.050788-0.00791023*nodeset_bit0-0.003651*nodeset_bit1-0.00537271*nodeset_bit2-0.00654041*nodeset_bit3-0.0167124*nodeset_bit4-0.00997918*nodeset_bit5}
.nodeset v(xdut.xinject.nl1[0])={0.000247725+0.000117254*nodeset_bit0+0.000100343*nodeset_bit3+0.000227124*nodeset_bit4+0.000142442*nodeset_bit5}
.nodeset v(xdut.xinject.nl1[1])={0.000247725+0.000117254*nodeset_bit0+0.000100343*nodeset_bit3+0.000227124*nodeset_bit4+0.000142442*nodeset_bit5}
.nodeset v(xdut.xinject.nl1[2])={0.000247725+0.000117254*nodeset_bit0+0.000100343*nodeset_bit3+0.000227124*nodeset_bit4+0.000142442*nodeset_bit5}
.nodeset v(xdut.xinject.nl1[3])={0.000247725+0.000117254*nodeset_bit0+0.000100343*nodeset_bit3+0.000227124*nodeset_bit4+0.000142442*nodeset_bit5}
.nodeset v(xdut.xinject.nl1[4])={0.000247725+0.000117254*nodeset_bit0+0.000100343*nodeset_bit3+0.000227124*nodeset_bit4+0.000142442*nodeset_bit5}
.nodeset v(xdut.xinject.nl1[5])={0.000247725+0.000117254*nodeset_bit0+0.000100343*nodeset_bit3+0.000227124*nodeset_bit4+0.000142442*nodeset_bit5}
.nodeset v(xdut.xinject.nl1[6])={0.000247725+0.000117254*nodeset_bit0+0.000100343*nodeset_bit3+0.000227124*nodeset_bit4+0.000142442*nodeset_bit5}
.nodeset v(xdut.xinject.nl2[0])=2.51428e-07
.nodeset v(xdut.xinject.nl2[1])=2.51428e-07
.nodeset v(xdut.xinject.nl2[2])=2.51428e-07
.nodeset v(xdut.xinject.nl2[3])=2.51428e-07
.nodeset v(xdut.xinject.nl2[4])=2.51428e-07
.nodeset v(xdut.xinject.nl2[5])=2.51428e-07
.nodeset v(xdut.xinject.nl2[6])=2.51428e-07
.nodeset v(xdut.xinject.nsh)={0.0986142-0.0153227*nodeset_bit0-0.007102*nodeset_bit1-0.0104244*nodeset_bit2-0.0126783*nodeset_bit3-0.03233*nodeset_bit4-0.0193182*nodeset_bit5}
.nodeset v(xdut.xinject.nsl)={0.999542-0.000114469*nodeset_bit5}
.nodeset v(xdut.xinject.nz)={0.0986142-0.0153227*nodeset_bit0-0.007102*nodeset_bit1-0.0104244*nodeset_bit2-0.0126783*nodeset_bit3-0.03233*nodeset_bit4-0.0193182*nodeset_bit5}
.nodeset v(xdut.xinject.pd[0])=1.74355
.nodeset v(xdut.xinject.pd[10])=1.74355
.nodeset v(xdut.xinject.pd[11])=1.74355
.nodeset v(xdut.xinject.pd[12])=1.74355
.nodeset v(xdut.xinject.pd[1])=1.74355
.nodeset v(xdut.xinject.pd[2])=1.74355
.nodeset v(xdut.xinject.pd[3])=1.74355
.nodeset v(xdut.xinject.pd[4])=1.74355
.nodeset v(xdut.xinject.pd[5])=1.74355
.nodeset v(xdut.xinject.pd[6])=1.74355
.nodeset v(xdut.xinject.pd[7])=1.74355
.nodeset v(xdut.xinject.pd[8])=1.74355
.nodeset v(xdut.xinject.pd[9])=1.74355
.nodeset v(xdut.xinject.pg)=3
.nodeset v(xdut.xinject.ph[0])=1.74232
.nodeset v(xdut.xinject.ph[1])=1.74232
.nodeset v(xdut.xinject.ph[2])=1.74232
.nodeset v(xdut.xinject.ph[3])=1.74232
.nodeset v(xdut.xinject.ph[4])=1.74232
.nodeset v(xdut.xinject.ph[5])=1.74232
.nodeset v(xdut.xinject.ph[6])=1.74232
.nodeset v(xdut.xinject.ph[7])=1.74232
.nodeset v(xdut.xinject.ph[8])=1.74232
.nodeset v(xdut.xinject.pk[0])=1.74231
.nodeset v(xdut.xinject.pk[1])=1.74231
.nodeset v(xdut.xinject.pl[0])=1.74232
.nodeset v(xdut.xinject.pl[1])=1.74232
.nodeset v(xdut.xinject.pl[2])=1.74232
.nodeset v(xdut.xinject.pl[3])=1.74232
.nodeset v(xdut.xinject.pl[4])=1.74232
.nodeset v(xdut.xinject.pl[5])=1.74232
.nodeset v(xdut.xinject.pl[6])=1.74232
.nodeset v(xdut.xinject.psh)=1.16389
.nodeset v(xdut.xinject.psl)=1.14773
.nodeset v(xdut.xinject.pt[0])=1.74231
.nodeset v(xdut.xinject.pt[1])=1.74231
.nodeset v(xdut.xinject.pt[2])=1.74231
.nodeset v(xdut.xinject.pt[3])=1.74231
.nodeset v(xdut.xinject.pt[4])=1.74231
.nodeset v(xdut.xinject.pt[5])=1.74231
.nodeset v(xdut.xinject.pt[6])=1.74231
.nodeset v(xdut.xinject.pt[7])=1.74231
.nodeset v(xdut.xinject.pz)=1.1443
.nodeset v(xdut.xshift0.a)={2.99998-2.9837*nodeset_bit0}
.nodeset v(xdut.xshift0.xrpu.dt)=0
.nodeset v(xdut.xshift1.a)={2.99998-2.9837*nodeset_bit1}
.nodeset v(xdut.xshift1.xrpu.dt)=0
.nodeset v(xdut.xshift2.a)={2.99998-2.9837*nodeset_bit2}
.nodeset v(xdut.xshift2.xrpu.dt)=0
.nodeset v(xdut.xshift3.a)={2.99998-2.9837*nodeset_bit3}
.nodeset v(xdut.xshift3.xrpu.dt)=0
.nodeset v(xdut.xshift4.a)={2.99998-2.9837*nodeset_bit4}
.nodeset v(xdut.xshift4.xrpu.dt)=0
.nodeset v(xdut.xshift5.a)={2.99998-2.9837*nodeset_bit5}
.nodeset v(xdut.xshift5.xrpu.dt)=0
.nodeset v(xdut.xshiftcd.a)=3
.nodeset v(xdut.xshiftcd.b)=4.01431e-12
.nodeset v(xdut.xshiftcd.in_b)=1.08
.nodeset v(xdut.xshiftce.a)=3
.nodeset v(xdut.xshiftce.b)=4.01382e-12
.nodeset v(xdut.xshiftce.in_b)=1.08
.nodeset v(xdut.xshiftcs.a)=3
.nodeset v(xdut.xshiftcs.b)=4.01231e-12
.nodeset v(xdut.xshiftcs.in_b)=1.08
.nodeset v(xdut.xshiften.a)=3
.nodeset v(xdut.xshiften.b)=4.01393e-12
.nodeset v(xdut.xshiften.in_b)=1.08
.nodeset v(xdut.xshifthn.a)=3
.nodeset v(xdut.xshifthn.b)=4.01357e-12
.nodeset v(xdut.xshifthn.in_b)=1.08
.nodeset v(xdut.xshifthp.a)=3
.nodeset v(xdut.xshifthp.b)=4.01386e-12
.nodeset v(xdut.xshifthp.in_b)=1.08
.nodeset v(xdut.xshiftl.a)=3
.nodeset v(xdut.xshiftl.b)=4.0144e-12
.nodeset v(xdut.xshiftl.in_b)=1.08
.nodeset v(xdut.xshiftout.mid)=3
.nodeset v(xdut.y1n)=0.998916
.nodeset v(xdut.y1p)=0.999045
