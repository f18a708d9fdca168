* ------------------------------------------------------------------------------
* step_windows.spice    Time-step windows at comparator decisions
* ------------------------------------------------------------------------------

* A comparator decision in a transient moves by a few tenths of a mV when the
* time step may grow to 10 ns into and through the decision. The corners of
* this source are breakpoints every window_step, 30 of them from 5 ns before
* each rising clock edge, which caps the step there and leaves it free
* elsewhere. The including deck sets window_start to 5 ns before its first
* rising edge and window_period to its clock period.

Vwindow window 0 PWL(0 0
+ {1*window_step} 0 {2*window_step} 0 {3*window_step} 0 {4*window_step} 0 {5*window_step} 0 {6*window_step} 0
+ {7*window_step} 0 {8*window_step} 0 {9*window_step} 0 {10*window_step} 0 {11*window_step} 0 {12*window_step} 0
+ {13*window_step} 0 {14*window_step} 0 {15*window_step} 0 {16*window_step} 0 {17*window_step} 0 {18*window_step} 0
+ {19*window_step} 0 {20*window_step} 0 {21*window_step} 0 {22*window_step} 0 {23*window_step} 0 {24*window_step} 0
+ {25*window_step} 0 {26*window_step} 0 {27*window_step} 0 {28*window_step} 0 {29*window_step} 0 {30*window_step} 0
+ {window_period} 0) r=0 td={window_start}
Rwindow window 0 1k
