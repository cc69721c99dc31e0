# rx_slicer, rx_trim_dac and rx_reference: design notes

The slicer is a PMOS-input double-tail comparator. A clocked PMOS preamplifier integrates the
wire against the reference onto two nodes that rise from ground, and those nodes drive the inputs
of an NMOS StrongARM latch whose outputs are reset high. Inverters set and reset a static output
latch, so q and qb are full CMOS levels that hold until the next decision. The trim DAC drives a
second, smaller PMOS pair in parallel with the input pair. Every figure here is from the
schematic. Figures of the final circuit come from the benches in benches/blocks, named with them,
and those of replaced circuits from exploration runs that are not kept.

## 1. Slicer

### 1.1 StrongARM regeneration through stacked PMOS
The first circuit was the plain PMOS-input StrongARM, the mirror of the usual NMOS one. Its
regeneration current reached the output nodes through three PMOS in series (tail, input and
cross-coupled device), and sky130A PMOS at ss, 100 C is weak, so a 20 mV input took 500 to 580 ps
from clock to q at ss and a 2 mV input 710 ps or more. The circuit was replaced by the
double-tail form, in which the regenerative latch is NMOS-input and its pull-down stack is NMOS
(LVT in the stack, which saved a further 50 ps at ss).

### 1.2 Decision memory in the latch stack nodes
With only the latch outputs reset, the nodes between the latch NMOS and its input devices were
left to recharge through the latch in subthreshold. They kept the last decision as a 20 mV
imbalance, and the slicer toggled on every clock for any input below 5 mV (ss). Both stack nodes
now have reset devices (XP7, XP8).

### 1.3 Hysteresis from the output latch and from incomplete reset
An output latch driven straight from the latch outputs (a NAND latch, then PMOS set devices) loaded
those outputs differently in its two states and gave more than 2 mV of hysteresis at ss. The output
latch is now set and reset through inverters. The latch outputs themselves still ended each reset
phase 0.8 mV apart, the last winner lower, which is 0.3 mV of hysteresis at the input. A PMOS
equalizer across the outputs (XE1) brings the hysteresis to 5 uV at tt, -84 uV at ss and 0 at ff
(slicer_timing).

### 1.4 Sensitivity figure hidden by the threshold of a different history
The first sensitivity search measured inputs from the threshold found with single decisions, but
the inputs followed a 20 mV bit of the other sign. The two thresholds differ by the hysteresis, so
the search reported 87 to 257 uV where the regeneration alone resolves a few microvolts. The bench
now takes the threshold after the same preceding bit, and reports the hysteresis on its own.

## 2. Trim DAC

### 2.1 Kit resistor multiplier
The ladder was first drawn with parallel units through the resistor's `mult` parameter. The sky130A
poly resistor models use `mult` for mismatch only and keep the single-unit value, so every R was 2R
and the full scale came out at 1.1 V instead of 0.29 V. Each resistor is now one device of the
length that gives its value, with the heads counted. The reference divider had the same fault and
the same fix.

### 2.2 Leg driver resistance
With minimum leg drivers the PMOS and NMOS on-resistances differed by about 1 % of a 2R leg, and
the DAC voltage had a DNL of 0.34 LSB at mid-scale. The drivers are now 1 um NMOS and 2.5 um PMOS,
which leaves 0.13 LSB in the DAC voltage at tt.

### 2.3 Unequal reach on the two sides
The threshold moves further for a positive code than for a negative one, because the input device
has less transconductance when the wire sits above the reference. With one full scale for both
signs the slicer moved +102 mV and -88 mV at tt, and the negative LSB fell to 1.32 mV at ss. The
positive side is now scaled by 0.86 with a resistor that code6 switches in parallel with the
output divider. The ratio of the two reaches is 1.16 at all three corners, so the correction holds.
It costs a larger step across zero, where the two sides are equal, which is the largest DNL of the
transfer.

## 3. Benches

### 3.1 Unsettled decisions in the trim searches
The trim searches first read q 550 ps after the clock edge and required clean logic levels. Near
the end of each bisection the input lies within tens of microvolts of the threshold, and at ss
109 of 900 decisions had not settled by then, each reported as an error. The clock now stays high
for 900 ps and q is read 850 ps after the edge, which settles any input above about a nanovolt.
slicer_flipcode.sp uses the same read, because a data level can fall within microvolts of a code's
threshold in the lane as well.
