# Array track plan

## Design
The drawn array keeps each port's true bitline on Metal3 and moves its complement line to Metal4, over a Metal3 vss track. Every bitline has vss beside it on its own layer, and vss on the other layer directly above or below it. A vss line runs between the two ports on both layers and on every column boundary on Metal3, so the same port's lines of two mirrored columns never face each other. The cell has five track positions at a pitch of one sixth of its width, and the sixth position is the boundary shield it shares with its neighbour.

| Track, cell x (um) | 0 (boundary) | 0.470 | 0.935 | 1.405 | 1.875 | 2.340 |
|---|---|---|---|---|---|---|
| Metal3 | vss | a_bl | vss, broken at the a_blb landing | vss, broken at both landings | vss, broken at the b_blb landing | b_bl |
| Metal4 | | vss | a_blb | vss | b_blb | vss |
| Metal3, replica column | vss | a_rbl | vss | vss | vss | b_rbl |
| Metal4, replica column | | vss | a_rwl | vss | b_rwl | vss |

The wordlines run across the cell on Metal2 at 2.68 um (port A) and 3.13 um (port B). A Metal2 vss line at 0.975 um runs across every cell between the lower strip's bitline connections (a_blb, b_bl) and the upper strip's (a_bl, b_blb). It takes the pull-down sources to the shields and keeps those connections from facing each other. A Metal1 vss piece on it sits between the two port B contacts.

### Landings
A complement line reaches its cell through a Metal3 bar under its Metal4 line. The bar is 0.21 x 0.71 um, the smallest that meets the Metal3 area rule, and runs from below the Metal4 line across the middle vss track, away from the true line. Only its 0.21 um end faces the true line, 0.28 um away. The Metal4 line widens over the bar by 0.06 um toward the middle track, so that its Via3 sits that much further from the true line. The vss tracks under the complement lines and the middle track break 0.21 um around each bar. Each piece of them reaches vss through a tie row, through a Via2 onto the Metal2 vss line, or through a Metal3 strap across the three inner tracks in the middle of each row pair, whose middle track has a Via3 to the Metal4 vss line above. A piece too short for the area rule is left out.

The port A complement device has its bitline contact on the inner side of its gate, right of the a_bl track, so that no a_blb metal passes under a_bl. The port B complement contact sits at the outer end of the upper strip, so its Metal2 passes once under b_bl on the way to its bar. Each true bitline drops to its contact through a Via1 under its own track, and its Metal2 reaches inward, so that no bitline Metal1 or Metal2 comes within 0.175 um of the column edge, or 0.35 um of the mirrored column's.

### Replica column
The replica wordlines take the place of the complement lines: a_rwl and b_rwl run on Metal4 over Metal3 vss tracks, and reach each of the five cells that are on, rows 0 to 4, through a bar. Port A's wordline head turns up to 3.13 um and port B's down to 2.68 um before their bars, clear of the replica bitlines' Metal2. The other eleven cells have both wordline heads on the vss tracks beside them.

The two wordline load devices are 10.56/0.13 um NMOS of one finger each, with gate, drain, source and body on vss but for the gate on the replica wordline. They lie below the bottom tie row, one above the other with a shared middle source strip, and reach left from the replica column under columns 12 to 15, so that they add no width to the array. Their gate heads sit right of the Activ under the replica column, and Metal2 straps take them to 0.30 x 0.48 um Metal3 pads under the Metal4 wordlines. The top of their Activ keeps pSD.d, 0.18 um, to the tie row's pSD, and a Metal1 strap at their left end ties the three source and drain strips to the tie row's Metal1. The earlier 6.00/0.13 um loads reached 3.3 um right of the well ties beside the replica column, and the tie row below row 0 was drawn out above them.

## Size
The cell's features reach 0.105 um from each side, so mirrored neighbours keep the Activ, GatPoly, Metal1 and Metal2 spaces with no margin. The access devices are 0.48/0.13 um and the pull-downs 1.25/0.13 um, as in the cell's schematic, and the pull-ups stay 0.15/0.20 um. The replica wordline loads are 10.56/0.13 um.

The width is now set by the track plan. A landing bar of 0.21 x 0.71 um runs from 0.28 um beside the true line across the middle track and must end 0.21 um short of the far vss track, which needs a track pitch of at least 0.4675 um, one sixth of 2.805 um. The upper strip, with the access gates at 0.13 um, would fit in 2.67 um, but that cell failed the pair coupling target (below), so the width stays 2.81 um and the access gates keep their old centres with 0.145 um to each contact.

The height grew by 0.43 um. The lower strip is 0.08 um taller for the 0.48 um access devices, which lifts everything above it by that much, and the pull-down Activ reaches 0.35 um higher than before for the 1.25 um pull-downs, so the gate contacts, wordlines, pull-ups and vdd rail above it move up by 0.43 um. The rest of the height is set as before by the two stacked cross-coupling gate contacts between the pull-downs and the pull-ups, by the 0.16 um vdd rail 0.18 um above the pull-up contact pads, which end in x for that reason, and by the pull-up gates' end caps, 0.18 um from the mirrored row's.

| Item | First drawing | Previous | Now |
|---|---|---|---|
| Access devices | 0.30 / 0.13 um | 0.40 / 0.20 um | 0.48 / 0.13 um |
| Pull-down devices | | 0.90 / 0.13 um | 1.25 / 0.13 um |
| Replica wordline loads | | 8.80 / 0.20 um | 10.56 / 0.13 um |
| Cell pitch | 3.07 x 3.53 um, 10.84 um2 | 2.81 x 3.435 um, 9.65 um2 | 2.81 x 3.865 um, 10.86 um2 |
| Array bounding box, with ties and replica loads | 58.82 x 61.33 um, 3607 um2 | 51.27 x 59.35 um, 3043 um2 | 51.27 x 66.09 um, 3388 um2 |

The array spans x from -1.40 to 49.87 um and y from -2.25 to 63.84 um, as the klayout.db bounding box of build/gds/sq_array.gds from `make layout` gives it, and `signoff run signoff/squent_array.toml --only lvs` reports 3388.4 um2. With the replica loads under the array, the right edge is the NWell of the well ties beside the replica column. The bottom edge is the lower load's Activ, 0.14 um higher than before, since the 0.13 um gates shorten the loads' stack. The 16 rows add 6.88 um of height and 345 um2. The previous box was 3.32 um narrower and 0.55 um lower than the one of the six-cell column with its 6.00 um loads (54.59 x 59.90 um, 3270 um2). A gap of 0.1 um before the replica column keeps the Metal2 space between column 15's wordlines and the replica cell's wordline straps. The tie rows stay below row 0, between rows 7 and 8 and above row 15, and every NMOS lies within 15.5 um of one, against the 20 um of LU.b. `make rules` finds no LU.b or wide-line violation.

## Extracted couplings
The figures come from the extracted array, `signoff extract signoff/squent_array.toml sq_array` (capacitance only, no corner). We summed all capacitors between each pair of nets of build/extracted/sq_array.spice. The column "0.40/0.20 um access" is the same command on the previous drawing, and "Before the track plan" comes from Magic with the same extraction script on the GDS of commit d6c8643, which `signoff extract` no longer accepts.

| Coupling (fF), extracted array | Before the track plan | 0.40/0.20 um access | Now |
|---|---|---|---|
| a_bl to a_blb, every column | 8.52 | 0.65 | 0.65 |
| b_bl to b_blb, every column | 8.52 | 0.79 | 0.81 |
| Port A to port B lines of one column, largest (a_blb to b_bl) | 0.18 | 0.41 | 0.41 |
| a_bl to b_blb, a_blb to b_blb, a_bl to b_bl | 0.00, 0.00, 0.00 | 0.24, 0.32, 0.00 | 0.24, 0.29, 0.00 |
| Same-port lines of neighbouring columns, largest | 0.79 (a_bl, b_blb) | 0.81 (b_bl8 to b_bl9) | 0.81 (b_bl0 to b_bl1) |
| a_bl, a_blb, b_blb of neighbouring columns, largest | 0.79, 0.47, 0.79 | 0.74, 0.15, 0.71 | 0.74, 0.15, 0.71 |
| Port A to port B lines of neighbouring columns, largest | | | 0.002 |
| a_rbl to a_rwl | 8.31 | 0.64 | 0.56 |
| b_rbl to b_rwl | 7.85 | 0.39 | 0.38 |
| a_rbl to b_rwl, b_rbl to a_rwl | 0.007, 0.012 | 0.005, 0.005 | 0.005, 0.005 |
| a_rwl to b_rwl | | 0.62 | 0.66 |
| a_rbl to a_bl15 | 0.79 | 0.59 | 0.59 |
| a_rbl to b_rbl | 0.004 | 0.03 | 0.03 |
| b_rbl to a_blb15, b_bl15 | | 0.05, 0.01 | 0.06, 0.01 |
| a_bl to one row's a_wl | 0.13 | 0.09 | 0.07 |
| a_wl to b_wl, one row | 9.43 | 8.66 | 8.65 |

Every figure keeps its target. The pairs stay under 1 fF in every column and are the same in every column to 0.01 fF. The replica bitlines couple to nothing that switches by more than before: besides their own replica wordline, a_bl15 and a_blb15, to no row wordline, and 0.07 to 0.08 fF to each replica cell's storage node, which stays low. The taller cell lengthens every line by 12.5%, but the couplings sit at the landings and the bitline connections, so the pair and neighbour figures barely move.

| Capacitance (fF), extracted array | a_bl | a_blb | b_bl | b_blb | a_rbl | b_rbl | a_rwl | b_rwl | a_wl | b_wl |
|---|---|---|---|---|---|---|---|---|---|---|
| To vss, column 2 or row 3 | 23.6 | 29.3 | 24.2 | 32.7 | 23.9 | 25.9 | 27.7 | 28.0 | 4.3 | 3.3 |
| To vss, over the columns | 17.8 to 23.7 | 29.3 to 29.4 | 24.2 | 32.7 | | | | | | |
| To vdd | | | | | 1.64 | 0.30 | 0.75 | 1.18 | | |
| Total wire capacitance | 29.4 | 32.2 | 28.2 | 37.1 | 28.0 | 27.8 | 30.8 | 30.6 | 18.3 | 19.2 |
| Total, 0.40/0.20 um access | 27.2 | 30.5 | 26.9 | 34.7 | 26.0 | 26.6 | 28.3 | 28.0 | 19.1 | 19.6 |
| Total, before the track plan | 23.5 | 19.2 | 19.2 | 22.9 | 23.0 | 18.4 | 19.1 | 13.3 | 20.4 | 18.4 |

a_bl has less capacitance to vss in columns 0, 7, 8 and 15, whose a_bl lies beside the array edge, the well tie column or the replica column. The bitlines carry 1.3 to 2.4 fF more wire than with the 3.435 um cell, about the share of their longer run, and the wordlines 0.4 to 0.8 fF less. About 6 fF of each complement line's wire comes from the Metal4 vss lines 0.27 um beside it, as the variant with those lines on the column edges showed (below). The 8.5 fF inside each pair, which lowered every read split by about a fifth before the track plan, is gone. The extracted array's access devices and pull-downs now load the bitlines and replica wordlines with the new sizes, which the extraction keeps as devices and not as wire.

### Five replica cells on
One cell fewer on each replica wordline takes a sixth of the coupling to its replica bitline away, since each cell on adds the same share. These figures are those of the 0.40/0.20 um drawing. The six-cell figures come from `signoff extract signoff/squent_array.toml sq_array` on an export of commit ceb7cad, whose layout matches its own schematic of six cells on and 6.00/0.13 um loads, and the five-cell figures from the same command on this layout.

| Figure (fF), extracted array | Six cells on, 6.00/0.13 um loads | Five cells on, 8.80/0.20 um loads |
|---|---|---|
| a_rbl to a_rwl | 0.76 | 0.64 |
| b_rbl to b_rwl | 0.47 | 0.39 |
| a_rbl to b_rwl, b_rbl to a_rwl | 0.006, 0.007 | 0.005, 0.005 |
| a_rwl to b_rwl | 0.68 | 0.62 |
| a_rbl to a_bl15 | 0.59 | 0.59 |
| a_rbl to b_rbl | 0.04 | 0.03 |
| b_rbl to a_blb15, b_bl15 | 0.05, 0.01 | 0.05, 0.01 |
| a_rbl, b_rbl to vdd | 1.63, 0.28 | 1.63, 0.28 |
| a_rwl, b_rwl to vdd | 0.96, 1.47 | 0.81, 1.23 |
| a_rbl, b_rbl to vss | 21.6, 24.6 | 21.8, 24.7 |
| a_rwl, b_rwl to vss | 25.3, 25.8 | 25.1, 25.4 |
| Total wire capacitance of a_rbl, b_rbl | 25.9, 26.5 | 26.0, 26.6 |
| Total wire capacitance of a_rwl, b_rwl | 29.1, 28.9 | 28.3, 28.0 |

The replica bitlines couple to nothing that switches by more than before. In row 5 the replica cell's wordline straps now sit on vss, so what each replica bitline loses to its wordline it mostly gains to vss. The replica wordlines lose 0.8 to 0.9 fF of wire with one bar fewer and the new load wiring, and gain the larger gates, which the extraction keeps as devices and not as wire capacitance.

## Sign-off
`signoff run -j 2 signoff/squent_array.toml` on this drawing passed DRC with the kit's deck, LVS, extraction and the planted fault (the cell in row 5, column 9 without its port A wordline contact), which failed LVS as it should. It reports the array at 3388.4 um2. The fault's patch was regenerated against this file, since its context line of the lower strip's Activ moved. `make rules` finds no LU.b or wide-line violation.

The array bench now waits for the replica wordline's fall before it turns the precharge on, as the macro does (Array read at ss_hot, below). With that change array_read reads 0 errors at ss_hot and ss_cold, with worst splits of 44.1 and 36.9 mV at the replica trip (`signoff sim signoff/squent_array.toml array --corner ss_hot`, and the same at ss_cold, commit 10a392f). The clean-clone CI run gives the figures at every corner.

## Failures on the way

### Landing pads beside the true line
The first cut put a 0.30 x 0.48 um Metal3 pad in the vss track under each complement line, ran Metal2 straps from the outer bitline contacts to the tracks, and put each true line's Via1 at its contact near the column edge. Extraction gave 3.10 and 3.06 fF within the pairs and 1.26 fF between same-port lines of neighbouring columns. Shrinking the pads to 0.20 x 0.29 um, below the area rule, removed 0.86 fF, so the pads beside the true line were about half of the pair coupling. The rest came from the a_blb strap passing under a_bl and from the lower and upper contacts' Metal1 and Metal2 facing each other 0.6 um apart.

The bars, the inner a_blb contact and a Metal2 vss rail between mirrored rows brought the pairs to 0.64 and 1.94 fF. Port B still had its complement strap under b_bl and its two straps facing each other, and the a_bl lines of neighbouring columns rose to 1.85 fF, since a_bl's Metal2, made taller for the area rule, faced its mirror 0.22 um across the column edge. The Metal2 vss line between the strips, in place of the rail, and the Vias under the tracks brought the pairs to 0.65 and 0.74 fF and the neighbours to 0.74 and 1.04 fF. Moving b_bl's Metal2 inward, under the vss track next to it, brought the b_bl neighbours to 0.81 fF.

### Replica wordline through the row wordline coupling
With the pairs fixed, a_rbl to a_rwl was still 1.32 fF. Every cell couples its a_bl to its own row's a_wl by 0.26 fF, mostly between the a_bl Metal2 and Metal1 and the wordline Metal2 and head 0.21 and 0.18 um above them. In the array that spreads over 16 wordlines, but six replica cells share one replica wordline. A second Metal2 vss line between the bitline connections and the wordlines brought it to 0.59 fF but raised each wordline's capacitance to vss from 3.8 to 13.6 fF. Moving the wordlines up from 1.74 and 2.19 um to 2.25 and 2.70 um instead, the highest the port B head allows below the pull-up Activ, gave 0.76 fF with the wordlines at 19 to 20 fF as before.

### Metal4 vss on the column edges
Moving the Metal4 vss lines from over the true bitlines to the column edges cut the complement lines to 24 and 28 fF, but raised the pairs to 1.04 and 1.18 fF and a_rbl to a_rwl to 1.16 fF. The Metal4 vss over each true line stays.

### Narrower cell at 2.67 um
With the access gates at 0.13 um, the upper strip fits in 2.67 um, 0.14 um less than before, and we drew that cell with the five tracks at a pitch of 0.445 um. The 0.71 um landing bar no longer fits between a true line and the far vss track at that pitch, so its vias moved to the outer end of the bar with a 0.29 um tall head, 0.28 um from the true line, and the complement lines moved 0.035 um toward the middle track. It passed DRC and LVS and made the array 3231 um2 (`signoff run signoff/squent_array.toml --only lvs`), 157 um2 less than now. Its extraction (`signoff extract signoff/squent_array.toml sq_array`) gave 0.85 fF within the port A pairs, 1.00 to 1.02 fF within the port B pairs against the 1 fF target, and 0.016 fF from each replica bitline to the other port's replica wordline, three times the figure before. The b_bl lines of neighbouring columns reached 1.08 fF when the b_bl contact's Metal1 came 0.125 um from the column edge for its end cap, and 0.88 fF with the Metal1 vss piece moved instead. Neither a bar 0.065 um further from b_bl nor the complement lines 0.035 um further away brought the port B pair below 1.00 fF, so the coupling sits in the bitline connections of the narrower strip, which pass under and beside b_bl. We kept the 2.81 um width. A narrower cell needs the port B complement connection redrawn so that it does not pass under b_bl.

### Array read at ss_hot
The full run of `signoff run -j 2 signoff/squent_array.toml` on this drawing failed array_read at ss_hot with 8 errors, a worst split of 17.8 mV against 20 mV. The run of main with the 0.40/0.20 um drawing failed the same row with 23 errors and 16.2 mV, so the cause lay outside the drawing. The replica wordline driver sq_rwldrv now lets the replica wordline fall over up to 2.3 ns at ss_hot (doc/notes/replica-excursion.md). The macro starts bitline precharge only once that wordline is low, but the array bench drives its precharge from a fixed schedule, 0.5 ns after the replica select. Its precharge then fought the replica cells that were still on and left the replica bitline short of vdd for the next read, so the later reads tripped early. scripts/array_deck.py now waits 3 ns, and the row reads 0 errors at ss_hot with a worst split of 44.1 mV.
