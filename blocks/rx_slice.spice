* =============================================================================
* rx_slice.spice -- receive side of one pair and its clock
* =============================================================================

.subckt rx_slice
+ pad0 pad1 padc sel0 sel1 rst short
+ ci5 ci4 ci3 ci2 ci1 ci0 cq5 cq4 cq3 cq2 cq1 cq0
+ t0e6 t0e5 t0e4 t0e3 t0e2 t0e1 t0e0 t0o6 t0o5 t0o4 t0o3 t0o2 t0o1 t0o0
+ t1e6 t1e5 t1e4 t1e3 t1e2 t1e1 t1e0 t1o6 t1o5 t1o4 t1o3 t1o2 t1o1 t1o0
+ q0e3 q0e2 q0e1 q0e0 q0o3 q0o2 q0o1 q0o0
+ q1e3 q1e2 q1e1 q1e0 q1o3 q1o2 q1o1 q1o0
+ cki ck250e ck250o vdrv vdd vddc vss vssc

* pads, terminations and reference
* The clock pad, its termination and the clock receiver sit on the clock trace's
* own far-end return (vssc), so that no return current of the pair leaks into
* the clock trace's return or back.
Xpad0   pad0 vdd vss   pad_esd
Xpad1   pad1 vdd vss   pad_esd
Xpadc   padc vddc vssc pad_esd
Xterm   pad0 pad1 vss  pi_termination
Xtermc  padc vssc      clock_termination
Xref    vdrv short vref vdd vss  rx_reference

* forwarded clock, and an always-in-phase select for the dividers
* Both coded delays take the restored clock and run from the clock supply,
* which the bus shares with them, so the quadrature clock keeps the forwarded
* path's timing and no clock of this die comes from elsewhere.
Xrcv    padc ckr vddc vssc  rx_clock_receiver
Xdlyi   ckr ci5 ci4 ci3 ci2 ci1 ci0 cki vddc vssc  rx_clock_delay
Xdlyq   ckr cq5 cq4 cq3 cq2 cq1 cq0 ckq vddc vssc  rx_clock_delay
Xdmux   cki cki vss ckdiv ckdivb vdd vss   rx_clock_mux

* A selected multiplexer input adds about 11 ps to a coded delay and an idle
* one about 2 ps (tt). This twin of the dividers' multiplexer gives the
* quadrature delay the in-phase delay's load whenever both wires select it.
Xqmux   ckq ckq vssc ckqx ckqxb vddc vssc  rx_clock_mux

* word clocks, each from the edge opposite its slicer
Xdive   ckdivb ckdiv rst ck500e ck250e vdd vss   rx_clock_divider
Xdivo   ckdiv ckdivb rst ck500o ck250o vdd vss   rx_clock_divider

* wires
Xw0     pad0 vref cki ckq sel0 ck500e ck250e ck500o ck250o
+       t0e6 t0e5 t0e4 t0e3 t0e2 t0e1 t0e0 t0o6 t0o5 t0o4 t0o3 t0o2 t0o1 t0o0
+       q0e3 q0e2 q0e1 q0e0 q0o3 q0o2 q0o1 q0o0 vdd vss  rx_wire
Xw1     pad1 vref cki ckq sel1 ck500e ck250e ck500o ck250o
+       t1e6 t1e5 t1e4 t1e3 t1e2 t1e1 t1e0 t1o6 t1o5 t1o4 t1o3 t1o2 t1o1 t1o0
+       q1e3 q1e2 q1e1 q1e0 q1o3 q1o2 q1o1 q1o0 vdd vss  rx_wire

.ends rx_slice
