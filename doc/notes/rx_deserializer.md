# Design notes: rx_deserializer and rx_clock_divider

The figures below come from schematic simulations, since neither block has a layout.

## 1. Simulation cost of static latches

The first version built all 15 latches of the deserializer and all six of the divider as static latches of 10 transistors (244 devices for the pair). A 40 ns transient of one divider and one deserializer at tt took 16.2 s, about 0.4 s per nanosecond, and four pairs in a lane would have cost more than the rest of the receiver. The cause is that nearly every device is a BSIM4 instance that ngspice evaluates at every time step, whether it switches or not. The fix keeps a latch static only where its clock can stop. These are the four output latches, the slave of the 250 MHz stage and the two synchroniser slaves. The others are dynamic clocked inverters of four transistors, which their clocks refresh at least every 2 ns. The pair now has 154 devices and the same run takes 8.5 s.

## 2. Unequal ck500 edges

In the first sizing the slave of the 500 MHz stage had a 1.0 um PMOS stack against a 0.64 um NMOS stack. At tt ck500 rose about 230 ps after ck and fell 156 ps after it. Even bits are captured on the rising edge of ck500 and odd bits on the falling edge, so the usable window on d is the overlap of two windows 75 ps apart. It was 865 ps wide at tt and 816 ps at ss, which left 64 ps of hold margin for the early training phase at ss (deserializer_ss.sp). The fix is a 1.68 um PMOS stack on a 0.42 um NMOS stack. The two edges now follow ck by 194 and 192 ps at tt, and the window is 908 ps wide at tt and 871 ps at ss, where the early-phase hold margin is 97 ps.

## 3. Testbench traps

The deck computes the PRBS7 stream in its control section and writes it into the PWL source of d with `alter`. ngspice ignores such an alter without any message when the vector holds more than about 800 values, so d stayed at its old waveform. A run therefore holds at most 150 bits (602 values), and a run that collects fewer words than expected counts as failed. Two other control-language traps showed up. `compose ... values` reads `3.6 -5.7` as a subtraction, so every value is put in parentheses. A `>` inside an expression is taken as output redirection and writes a file, so comparisons use `gt`.
