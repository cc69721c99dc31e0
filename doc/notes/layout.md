# Driver layout notes

## 1. Design

tx_driver is drawn by layout/tx_driver.tcl, a Magic script that paints the kit's abstract layers, so that Magic places the contact arrays, implants and wells when it writes the GDS. `make layout` runs it through lenmodo/layout.py into build/layout, which holds the GDS, the strap figures and the strap wrapper for the decks. The GDS is never committed. The picture below is doc/tx_driver_layout.png, made by layout/plot.py from that GDS.

![tx_driver layout](../tx_driver_layout.png)

The block is 47.5 um wide and 53.3 um tall (tx_driver.area_um2 = 2531, signoff run of the tx_driver configuration). Four predriver strips are stacked, E0, O0, O1 and E1 from the bottom, every other one mirrored so that neighbours share a rail. Each strip runs from left to right through the input dummy, the first two stages, the 31-unit delay bank, the third stage, the last stage, the vgl, vdd and vss straps and the sub-driver at the pad edge. The strips are drawn by one procedure, and only the net on the bank's gate tracks differs: codes in O0 and O1, the rails in E0 and E1. The bank is drawn as three rows of shared diffusion 0.4 um apart: bit 0 alone at 0.495 um, bits 1 to 3 at 0.595 um and bit 4 at 0.59 um. In a shared row every far node serves two gates, and a lone unit of bit 0 there carries twice the far diffusion of any other unit (section 4.7). Two rows of code buffers lie above the strips. Their ten outputs run down on metal 3 over all four strips and drop onto the code tracks of the odd strips.

Each sub-driver is one 14-finger row of 1.24 um gates turned on its side next to its strip. The VDRV columns rise straight into a metal 2 and 3 sheet laid over the sub-drivers, which is the VDRV pin. The pad columns run on metal 1 under that sheet to a 2 um pad strap beside it, which is the pad pin. The sub-drivers' body ties lie under the 2 um vss strap to their left. The even units carry a gate-only finger at each end, between two pad columns, so every sub-driver has the same footprint and the same gate load.

Every device is drawn with the schematic's fingers and widths, and each inverter has as many nmos as pmos fingers on a shared poly. The third stage's fingers of 1.63 and 3.6 um are too wide for the strip's usual rows, so its nmos row grows down under the code tracks and its pmos row down over the middle tracks, with the vdd well following.

### 1.1 Last stage

The last stage swings the sub-driver gate X_g between vdd and the gate-low rail vgl. The third stage's output X3 reaches the pull-up's gate X_u through a transmission gate and the pull-down's gate X_d through an inverter, so that both gates move at the same time. The devices are drawn as listed below, with their sizes set at the top of the strip procedure.

| Device | Between | Gate | Drawn as |
|---|---|---|---|
| Inverter | X3 to X_d | X3 | 3 nmos fingers of 1 um, 3 pmos fingers of 2.4 um |
| Transmission gate | X3 to X_u | nmos on vdd, pmos on vss | one finger of 0.42 um each |
| Pull-up pmos | vdd to X_g | X_u | 4 fingers of 1.9 um |
| Pull-down low-threshold pmos | X_g to vgl | X_d | 16 fingers of 2 um, 0.35 um long, body on X_g |

The transmission gate's nmos gate climbs to the vdd rail and its pmos gate drops to the vss rail on li, which passes under the metal 1 of its two columns. X3 runs on a metal 2 track over the inverter, X_d on the track below it to a metal 1 drop at the pull-down's gate bar, and X_u on metal 1 to the pull-up's gate bar below its row.

The pull-up sits in the strip's vdd n-well. The pull-down lies under it in an n-well island of its own, which carries X_g. An n+ tap runs along the island's top, and the pull-down's X_g columns, the pull-up's drains and the link to the sub-driver all join on its metal 1. The kit's Magic type for the low-threshold pmos is pfetlvt, painted over each channel, and Magic grows the LVTN implant around it. N-wells at different potentials must be 1.27 um apart (nwell.2a). The island keeps 2.2 um from the vdd well of its strip and 3.2 um from the island of the strip that shares its vss rail. The island itself is 10.8 by 3.1 um, and its width sets most of the block's growth over the drawing before the gate-low stage.

The vgl strap is a 1 um metal 3 strap over all four strips, between the last stages and the vdd strap, and is the vgl pin. Each pull-down's eight vgl columns drop across its gate bar to a metal 1 bus 1.04 um tall under the island, so that no vgl metal runs over the X_g columns, and the bus ends in a field of 33 via1 and 18 via2 under the strap.

## 2. Strap and contact resistance

Extraction is capacitance only, so the script counts the series resistance of the VDRV, pad, ground and vgl nets from what it draws. Metal counts as squares at the sheet resistance of the kit's Magic technology file, and mcon, via1 and via2 by count at its contact resistance. The count runs from the li over the devices' diffusion contacts (for ground, over the sub-drivers' body ties) to the metal 3 straps, which are the pins, with the level above assumed to contact each strap along its length. A metal run into a row of vias counts to the row's start plus a third of its length. The licons of the sub-drivers' and pull-downs' columns are counted apart as the contact resistance of the devices, at 185 ohm for each n+ licon and 585 ohm for each p+ licon in the same file.

The pull-downs conduct one or two at a time, on an edge, so the vgl figure is one strip's path from its pull-down to the strap, and the wrapper's single vgl resistor is pessimistic when two conduct. The vgl strap has no limit of its own and is printed for the decks. The figures below come from `python3 -m lenmodo.layout` (layout bench).

| Net | Strap, ohm | Limit, ohm | Device contacts, ohm | In series in the decks, ohm |
|---|---|---|---|---|
| VDRV (28 columns) | 0.185 | 0.2 | 2.202 | 2.388 |
| ground | 0.044 | 0.2 | not counted | 0.044 |
| pad (32 columns) | 0.150 | 0.5 | 1.927 | 2.077 |
| vgl (8 columns, one strip) | 1.156 | none | 12.19 | 13.34 |

blocks/tx_driver_straps.spice, written by the script, wraps tx_driver with these four resistors, and the lane, driver, fext, droop and characterisation decks instantiate the wrapper. The licons of the body ties and of the island tap carry no current and are left out. The kit's device models may already hold part of the diffusion contacts' resistance, so the series figures can be pessimistic by that part. Of the vgl path, the 48 p+ licons of the drain columns make 12.19 ohm.

The contacts, not the straps, set the drawn driver's loss. On the drawing before the gate-low stage, in the driver bench at tt, the near-end levels fell from 173.5 and 265.8 mV on the schematic to 167.7 and 251.0 mV on the extracted driver with these resistors (swing 92.3 to 83.3 mV), and lane30 gave 36.33, 38.56 and 33.81 mV of eye at tt, ss and ff against 40.27, 41.76 and 38.65 mV with the schematic driver (lane30, extracted driver, in the clean-clone CI run that the datasheet quotes, and the run before it). On the present drawing the driver bench at tt gave near-end levels of 171.9 and 251.5 mV (swing 79.6 mV, the off-current at VGL raising the low level), and lane30 gives 34.07, 35.67 and 31.61 mV of eye at tt, ss and ff (clean-clone CI run).

## 3. Wiring

The schematic carries no estimated wire loads since the block was first drawn, so the table below sets the extraction of this drawing beside that of the drawing before the gate-low stage (build/extracted/tx_driver.spice, sum of every capacitor on the net, E0's nets). The bank node's figure includes the diffusion of its off units, which grew with the units' width.

| Net | Previous drawing, fF | Extracted, fF |
|---|---|---|
| first stage out (e0_1) | 3.19 | 3.19 |
| bank node (e0_2) | 11.19 | 12.34 |
| third stage out (e0_3) | 3.84 | 5.73 |
| pull-up gate (e0_u) | none | 2.07 |
| pull-down gate (e0_d) | none | 9.92, of which 2.62 to e0_g |
| sub-driver gates (e0_g) | 7.46 | 20.26, of which 5.20 to vgl |
| vgl | none | 56.0, of which 15.7 to vss |
| input a | 7.03 | 7.14 |
| pad | 34.2, of which 23.0 to VDRV | 34.2, of which 23.0 to VDRV |

The four predrivers agree within 0.03 fF on every net, E0's pull-down gate being the lightest, so code zero stays at zero modal delay as far as the wiring goes. The sub-driver gate gains the pull-down's source columns and the island tap. Most of its coupling to vgl lies between the interleaved source and drain columns of the pull-down, since a first drawing with a metal 2 vgl track over the source columns gave 5.73 fF and the bus under the island 5.20 fF. The island's well junction to the substrate is not in the extraction, since the kit's Magic technology file gives the n-well no area capacitance, nor in the schematic. By the kit's n-well junction figure (0.092 fF/um2 at zero bias) its 33.5 um2 add about 3.1 fF at zero bias and less at the gate's levels, the same on all four gates.

In the signoff run of the tx_driver configuration, the alone bench gives a modal range of 47.4, 61.7 and 39.2 ps at tt, ss and ff on the extracted driver (row modal_range_alone, at least 20 ps), with the gate-low rail's schematic included in the deck. It takes a rising and a falling edge of a with b low only, and times the odd mode alone (section 4.5).

## 4. Design failures

### 4.1 Drain columns left apart

The first drawing failed LVS with 71 nmos against 56. The drain columns of the fourth stage and of the code buffers' second inverters were each joined to their pmos half but not to each other, since the gate link only left from one of them. Every multi-finger inverter now has a metal 1 link across all its drains at the contact level, and the sub-driver's gate link started at the fourth stage's first drain until the gate-low stage replaced that stage.

### 4.2 Bank node wiring of 26 fF

With metal 1 straps from the bank's nmos row to its pmos row, 3.7 um apart under the middle tracks, the bank node carried 25.7 fF and coupled 8.9 fF to the 16-unit node. An off unit then loads the bank node through that coupling, and the modal delay at the sub-driver gates at full code fell to 25.9 ps at tt against 35.3 ps on the schematic (probe run outside signoff on the alone bench's deck). Joining the halves on li cut the node to 17.4 fF. Moving the bank's nmos and pmos rows together under the four tracks of the bank node and the joined unit nodes cut it to 11.2 fF, with 1.9 fF to the 16-unit node.

### 4.3 One bank node 0.8 fF light

The code lines first ran only down to the lowest odd strip, so E0's bank node lacked their coupling and carried 10.44 fF against 11.20 fF in the other three. The lines now run over all four strips.

### 4.4 Pad coupled 40 fF to VDRV

With both the VDRV and the pad columns running on metal 1 to two straps beside the sub-drivers, the pad columns ran 3.6 um beside the VDRV ones at 0.14 um and coupled 39.7 fF to VDRV. The VDRV columns now rise into a sheet over the sub-drivers, so the two nets run side by side only across the diffusion, which leaves 23.0 fF.

### 4.5 Even-mode pause at the mid-level

The first alone bench took the modal delay as the odd-mode crossing less the even-mode one, as the driver bench does. The drawn driver's even mode pauses within 2 mV of its mid-level at code zero, so that crossing jumped between the two pairs, and the rising edge read 77 ps where the odd-mode crossings alone give 35 ps. The alone bench now takes the shift of the odd-mode crossing alone, which only the odd units move on an edge of a with b low: 35.2 ps at tt and 29.6 ps at ff on the extracted driver, 38.2 ps at tt on the schematic.

### 4.6 Metal 1 holes under the gate link

The first drawing of the last stage failed the kit's KLayout rules in all four strips with a hole in metal 1 of about 0.10 um2 against 0.14 um2 (m1.7). The pull-up's drain columns drop through the gate link at the contact level to the island tap 0.17 um below it, and the link, the tap and two columns closed a hole. The tap's metal 1 now runs up to the link.

### 4.7 Bit 0 heavy in the shared row

With the bank drawn as one row of 31 gates sharing diffusion, bit 0 weighed about 1.2 units at the sub-driver gates in the extracted bank (1.2 to 1.4 ps against 0.95 to 1.17 ps a unit over the corners, driver bench circuit in a working folder), because its far node k0 is an end region that serves one gate, where every other far node serves two. The odd codes then stepped about 0.4 ps further than the even ones at the pads at ss, which the widened bank of the driver notes (section 5.9) could not afford. Bit 0 now sits on an island of its own, narrower than the other units, and bit 4, which weighed about 1 % heavy, on a row of its own. The island widths were trimmed on the extraction until the odd and even codes' steps at ss agreed.
