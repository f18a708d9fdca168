* ------------------------------------------------------------------------------
* step_windows.spice    Time-step windows at comparator decisions
* ------------------------------------------------------------------------------

* A comparator decision in a transient moves by a few tenths of a mV when the
* time step may grow to 10 ns into and through the decision. The corners of
* this source are breakpoints every window_step, 15 of them from 5 ns before
* the clock edge, which caps the step there and leaves it free elsewhere. The
* including deck sets window_step and places one instance a decision edge,
* with the edge time less 5 ns as start and the time until the same edge
* comes round again as repeat.

.subckt step_window start=0 repeat=1
Vwindow window 0 PWL(0 0
+ {1*window_step} 0 {2*window_step} 0 {3*window_step} 0 {4*window_step} 0 {5*window_step} 0
+ {6*window_step} 0 {7*window_step} 0 {8*window_step} 0 {9*window_step} 0 {10*window_step} 0
+ {11*window_step} 0 {12*window_step} 0 {13*window_step} 0 {14*window_step} 0 {15*window_step} 0
+ {repeat} 0) r=0 td={start}
Rwindow window 0 1k
.ends step_window

* The frame benches and the step check close the window 21 ns after the edge,
* 13 corners after the start. Later corners did not move the trip point, and
* each costs about four time points.

.subckt decision_window start=0 repeat=1
Vwindow window 0 PWL(0 0
+ {1*window_step} 0 {2*window_step} 0 {3*window_step} 0 {4*window_step} 0 {5*window_step} 0
+ {6*window_step} 0 {7*window_step} 0 {8*window_step} 0 {9*window_step} 0 {10*window_step} 0
+ {11*window_step} 0 {12*window_step} 0 {13*window_step} 0
+ {repeat} 0) r=0 td={start}
Rwindow window 0 1k
.ends decision_window
