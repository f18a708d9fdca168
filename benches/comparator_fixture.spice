* ------------------------------------------------------------------------------
* comparator_fixture.spice    Comparator on held plates, clock and loads
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supply and clock
* ------------------------------------------------------------------------------

Vdda     vdda     0        dc {vdd}
Vclk     clk_src  0        pulse(0 {vdd} 20n 1n 1n 356n 714n)
Rclk     clk_src  clk_in   50
Xclk     clk      clk_in   vdda 0    sg13g2_buf_2

* ------------------------------------------------------------------------------
* Inputs, held top plates and loads
* ------------------------------------------------------------------------------

Vcm      cm       0        dc 0.5
Vhalfp   sig_p    cm       dc 0
Vhalfn   cm       sig_n    dc 0
Rinp     sig_p    inp      1k
Rinn     sig_n    inn      1k
XCplatep inp      0        cap_cmim w=57.7u l=57.7u
XCplaten inn      0        cap_cmim w=57.7u l=57.7u

Xdut     inp inn clk dec decb vdda 0 comparator
Xloadp   dec_buf  dec      vdda 0    sg13g2_buf_1
Xloadn   decb_buf decb     vdda 0    sg13g2_buf_1

.save v(xdut.out_p) v(xdut.out_n) v(clk)
