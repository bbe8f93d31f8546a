# Same-port bitlines of mirrored columns side by side

## Symptom
The first pattern run at ss_cold with sq_array extracted read 0 errors but a worst dV at SAE of 72.8 mV, against the row's 90 mV and 193 mV on the schematic. In every same-row read one port read 73 to 81 mV and the other 150 to 169 mV. At the isolation edge port A's bitline split in the even columns was 234 mV, except in columns 0 and 8 (337 and 297 mV), while port B's was 345 mV in all of them. In the odd columns port B was the weak one.

## Cause
Columns are mirrored in pairs, so column 2k-1 and column 2k put their port A true lines side by side on Metal3, 0.31 um apart over the whole column. The same holds for port B's complement lines at the other boundary. Extraction gave 10.8 fF between those two lines, about half of each line's wire capacitance, and the neighbour in the other mux half swings with its own data in every read, because the whole row opens. Columns 0 and 8 have the array edge or the well tie column beside that line, which is why they kept their split. The schematic estimate had carried 2 fF for this pair.

## Fix
The cell's features sit 0.2 um in from each side of the pitch, which grows from 2.67 to 3.07 um, and a vss track runs on every column boundary (layout/sq_array.py). The replica column now abuts column 15 with a shield between them as well. Extraction then gave 0.79 fF between the neighbours, and each line's capacitance to vss rose to 8 to 11 fF. The pattern at ss_cold read 157 mV at SAE and 6.02 ns clock to DOUT (`signoff sim signoff/squent.toml pattern --corner ss_cold`, extracted array). The array grew from 3225 to 3607 um2.

Each port's true and complement lines still run side by side and couple 8.5 fF. That coupling lowers the split of every read by about a fifth against the schematic, and it is the same in every column, so the replica does not track it. Moving one line of each pair to Metal4 would remove most of it. The redraw of the array did that (doc/notes/array-track-plan.md).
