* ------------------------------------------------------------------------------
* sar_core.spice    Analog core of the converter, instances only
* ------------------------------------------------------------------------------

.subckt sar_core vinp vinn vr vbeta topp topn sample topgnd cmpclk ladder_en_b
+ hip9 hip8 hip7 hip6 hip5 hip4 hip3 hip2 hip1 hip0
+ midp9 midp8 midp7 midp6 midp5 midp4 midp3 midp2 midp1 midp0
+ hin9 hin8 hin7 hin6 hin5 hin4 hin3 hin2 hin1 hin0
+ midn9 midn8 midn7 midn6 midn5 midn4 midn3 midn2 midn1 midn0
+ dec decb vdda vss

* sampling
XSWP  vinp topp sample vdda vss bootstrap_switch
XSWN  vinn topn sample vdda vss bootstrap_switch

* test-mode top-plate ground
XTGP  topp topgnd sample vr vdda vss top_ground
XTGN  topn topgnd sample vr vdda vss top_ground

* capacitor arrays
XCP   topp bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vr cdac
XCN   topn bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vr cdac

* bottom-plate drivers, P side
XDP9  hip9 midp9 bp9 vr vbeta vdda vss driver3
XDP8  hip8 midp8 bp8 vr vbeta vdda vss driver3
XDP7  hip7 midp7 bp7 vr vbeta vdda vss driver3
XDP6  hip6 midp6 bp6 vr vbeta vdda vss driver3
XDP5  hip5 midp5 bp5 vr vbeta vdda vss driver3
XDP4  hip4 midp4 bp4 vr vbeta vdda vss driver3
XDP3  hip3 midp3 bp3 vr vbeta vdda vss driver3
XDP2  hip2 midp2 bp2 vr vbeta vdda vss driver3
XDP1  hip1 midp1 bp1 vr vbeta vdda vss driver3
XDP0  hip0 midp0 bp0 vr vbeta vdda vss driver3

* bottom-plate drivers, N side
XDN9  hin9 midn9 bn9 vr vbeta vdda vss driver3
XDN8  hin8 midn8 bn8 vr vbeta vdda vss driver3
XDN7  hin7 midn7 bn7 vr vbeta vdda vss driver3
XDN6  hin6 midn6 bn6 vr vbeta vdda vss driver3
XDN5  hin5 midn5 bn5 vr vbeta vdda vss driver3
XDN4  hin4 midn4 bn4 vr vbeta vdda vss driver3
XDN3  hin3 midn3 bn3 vr vbeta vdda vss driver3
XDN2  hin2 midn2 bn2 vr vbeta vdda vss driver3
XDN1  hin1 midn1 bn1 vr vbeta vdda vss driver3
XDN0  hin0 midn0 bn0 vr vbeta vdda vss driver3

* comparator
XCMP  topp topn cmpclk dec decb vdda vss comparator

* VBETA
XLAD  vr ladder_en_b vbeta vss beta_ladder

* estimated wiring
XWTP  topp vss cparasitic c=25f
XWTN  topn vss cparasitic c=25f
XWBp9 bp9 vss cparasitic c=30f
XWBp8 bp8 vss cparasitic c=20f
XWBp7 bp7 vss cparasitic c=10f
XWBp6 bp6 vss cparasitic c=10f
XWBp5 bp5 vss cparasitic c=10f
XWBp4 bp4 vss cparasitic c=10f
XWBp3 bp3 vss cparasitic c=10f
XWBp2 bp2 vss cparasitic c=10f
XWBp1 bp1 vss cparasitic c=10f
XWBp0 bp0 vss cparasitic c=10f
XWBn9 bn9 vss cparasitic c=30f
XWBn8 bn8 vss cparasitic c=20f
XWBn7 bn7 vss cparasitic c=10f
XWBn6 bn6 vss cparasitic c=10f
XWBn5 bn5 vss cparasitic c=10f
XWBn4 bn4 vss cparasitic c=10f
XWBn3 bn3 vss cparasitic c=10f
XWBn2 bn2 vss cparasitic c=10f
XWBn1 bn1 vss cparasitic c=10f
XWBn0 bn0 vss cparasitic c=10f

.ends sar_core
