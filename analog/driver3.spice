* ------------------------------------------------------------------------------
* driver3.spice    Three-level bottom-plate driver, break-before-make
* ------------------------------------------------------------------------------
* hi = 1 gives VR, hi = 0 with mid = 1 gives VBETA, hi = 0 with mid = 0 gives
* ground. Break-before-make comes from skewed gates: every output device is
* turned off by a strong edge and turned on by a weak one, so the path that
* is leaving opens about 0.3 ns before the other one closes.
*
* The VR switch sits in its own n-well tied to VR. With its body at VDDA, a
* reference that comes up before the analog supply would forward-bias the
* source junctions of all twenty drivers and feed VDDA from VR.

.subckt driver3 hi mid out vr vbeta vdda vss

* VR gate, fast off and slow on
XMpgp  pgate hi   vdda vdda sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ fast rise turns VR off
XMpgn  pgate hi   vss  vss  sg13_lv_nmos w=0.3u l=0.5u  as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, slow fall turns VR on late

* mid inverter
XMmip  midb  mid  vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMmin  midb  mid  vss  vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ground gate, nor(hi, mid)
XMg1   g1    hi   vdda vdda sg13_lv_pmos w=0.3u l=0.5u  as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak pull-up delays turn-on
XMg2   ngate mid  g1   vdda sg13_lv_pmos w=0.3u l=0.5u  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMgn1  ngate hi   vss  vss  sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ fast turn-off
XMgn2  ngate mid  vss  vss  sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* VBETA gate, nor(hi, midb)
XMb1   b1    hi   vdda vdda sg13_lv_pmos w=0.3u l=0.5u  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb2   bgate midb b1   vdda sg13_lv_pmos w=0.3u l=0.5u  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMbn1  bgate hi   vss  vss  sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMbn2  bgate midb vss  vss  sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* output switches
XMvr   out   pgate vr    vr   sg13_lv_pmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ Vgs is only -VR, 2.5 pF in 5 ns
XMgnd  out   ngate vss   vss  sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 2.5 pF in 5 ns at slow_cold
XMbeta out   bgate vbeta vss  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ source near ground

.ends driver3
