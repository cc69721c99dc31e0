# Driver layout notes

## 1. Design

tx_driver is drawn by layout/tx_driver.tcl, a Magic script that paints the kit's abstract layers, so that Magic places the contact arrays, implants and wells when it writes the GDS. `make layout` runs it through lenmodo/layout.py into build/layout, which holds the GDS, the strap figures and the strap wrapper for the decks. The GDS is never committed. The picture below is doc/tx_driver_layout.png, made by layout/plot.py from that GDS.

![tx_driver layout](../tx_driver_layout.png)

The block is 32.6 um wide and 53.3 um tall (tx_driver.area_um2 = 1735, signoff run of the tx_driver configuration). Four predriver strips are stacked, E0, O0, O1 and E1 from the bottom, every other one mirrored so that neighbours share a rail. Each strip runs from left to right through the input dummy, the first two stages, the 31-unit delay bank, the last two stages, the vdd and vss straps and the sub-driver at the pad edge. The strips are drawn by one procedure, and only the net on the bank's gate tracks differs: codes in O0 and O1, the rails in E0 and E1. Two rows of code buffers lie above the strips. Their ten outputs run down on metal 3 over all four strips and drop onto the code tracks of the odd strips.

Each sub-driver is one 14-finger row of 1.24 um gates turned on its side next to its strip. The VDRV columns rise straight into a metal 2 and 3 sheet laid over the sub-drivers, which is the VDRV pin. The pad columns run on metal 1 under that sheet to a 2 um pad strap beside it, which is the pad pin. The sub-drivers' body ties lie under the 2 um vss strap to their left. The even units carry a gate-only finger at each end, between two pad columns, so every sub-driver has the same footprint and the same gate load.

The nmos of the third and fourth stages are drawn as 2 fingers of 1 um and 4 fingers of 0.5 um, the widths of the schematic's single devices split so that each inverter has as many nmos as pmos fingers on a shared poly. The schematic was changed to the same fingers.

## 2. Strap and contact resistance

Extraction is capacitance only, so the script counts the series resistance of the VDRV, pad and ground nets from what it draws. Metal counts as squares at the sheet resistance of the kit's Magic technology file, and mcon, via1 and via2 by count at its contact resistance. The count runs from the li over the sub-drivers' diffusion contacts (for ground, over their body ties) to the metal 3 straps, which are the pins, with the level above assumed to contact each strap along its length. A metal 1 run into a row of vias counts to the row's start plus a third of its length. The licons of the sub-drivers' columns (185 ohm each in the same file) are counted apart as the contact resistance of the devices. The figures below come from `python3 -m lenmodo.layout` (layout bench).

| Net | Strap, ohm | Limit, ohm | Device contacts, ohm | In series in the decks, ohm |
|---|---|---|---|---|
| VDRV (28 columns) | 0.185 | 0.2 | 2.202 | 2.388 |
| ground | 0.044 | 0.2 | not counted | 0.044 |
| pad (32 columns) | 0.150 | 0.5 | 1.927 | 2.077 |

blocks/tx_driver_straps.spice, written by the script, wraps tx_driver with these three resistors, and the lane, driver, fext, droop and characterisation decks instantiate the wrapper. The licons of the body ties carry no current and are left out. The kit's device models may already hold part of the diffusion contacts' resistance, so the series figures can be pessimistic by that part.

The contacts, not the straps, set the drawn driver's loss. In the driver bench at tt the near-end levels fell from 173.5 and 265.8 mV on the schematic to 167.7 and 251.0 mV on the extracted driver with these resistors (swing 92.3 to 83.3 mV), and lane30 gave 36.33, 38.56 and 33.81 mV of eye at tt, ss and ff against 40.27, 41.76 and 38.65 mV with the schematic driver (lane30, extracted driver, in the clean-clone CI run that the datasheet quotes, and the run before it).

## 3. Wiring against the estimates

The schematic carried 1 to 6 fF estimates on the predriver nets. The extraction of the final drawing gives the loads below (build/extracted/tx_driver.spice, sum of every capacitor on the net).

| Net | Estimate, fF | Extracted, fF |
|---|---|---|
| first stage out (e0_1) | 1 | 3.19 |
| bank node (e0_2) | 2 | 11.19 |
| third stage out (e0_3) | 1 | 3.84 |
| sub-driver gates (e0_g) | 6 | 7.46 |
| input a | none | 7.03 |
| pad | none | 34.2, of which 23.0 to VDRV |

The four predrivers agree within 0.003 fF on every net, so code zero stays at zero modal delay as far as the wiring goes. The extracted driver gives a modal range of 38.96, 44.51 and 31.79 ps at tt, ss and ff and steps of 0.48 to 2.60 ps (driver bench, extracted driver with straps, in the CI run that the datasheet quotes), against 41.63, 50.08 and 34.81 ps and 0.79 to 2.45 ps on the schematic.

## 4. Design failures

### 4.1 Drain columns left apart

The first drawing failed LVS with 71 nmos against 56. The drain columns of the fourth stage and of the code buffers' second inverters were each joined to their pmos half but not to each other, since the gate link only left from one of them. Every multi-finger inverter now has a metal 1 link across all its drains at the contact level, and the sub-driver's gate link starts at the fourth stage's first drain.

### 4.2 Bank node wiring of 26 fF

With metal 1 straps from the bank's nmos row to its pmos row, 3.7 um apart under the middle tracks, the bank node carried 25.7 fF and coupled 8.9 fF to the 16-unit node. An off unit then loads the bank node through that coupling, and the modal delay at the sub-driver gates at full code fell to 25.9 ps at tt against 35.3 ps on the schematic (probe run outside signoff on the alone bench's deck). Joining the halves on li cut the node to 17.4 fF. Moving the bank's nmos and pmos rows together under the four tracks of the bank node and the joined unit nodes cut it to 11.2 fF, with 1.9 fF to the 16-unit node.

### 4.3 One bank node 0.8 fF light

The code lines first ran only down to the lowest odd strip, so E0's bank node lacked their coupling and carried 10.44 fF against 11.20 fF in the other three. The lines now run over all four strips.

### 4.4 Pad coupled 40 fF to VDRV

With both the VDRV and the pad columns running on metal 1 to two straps beside the sub-drivers, the pad columns ran 3.6 um beside the VDRV ones at 0.14 um and coupled 39.7 fF to VDRV. The VDRV columns now rise into a sheet over the sub-drivers, so the two nets run side by side only across the diffusion, which leaves 23.0 fF.

### 4.5 Even-mode pause at the mid-level

The first alone bench took the modal delay as the odd-mode crossing less the even-mode one, as the driver bench does. The drawn driver's even mode pauses within 2 mV of its mid-level at code zero, so that crossing jumped between the two pairs, and the rising edge read 77 ps where the odd-mode crossings alone give 35 ps. The alone bench now takes the shift of the odd-mode crossing alone, which only the odd units move on an edge of a with b low: 35.2 ps at tt and 29.6 ps at ff on the extracted driver, 38.2 ps at tt on the schematic.
