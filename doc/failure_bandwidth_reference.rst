Bandwidth above 9 GHz once the reference was DC
===============================================

The first cut took the ac bench's reference at 10 MHz, inside the self-heating doublet. Once the
sweep started at 10 kHz, the reference became the DC gain, which lies 0.2 to 0.65 dB below the gain
in the signal band. The -3 dB point then moved out, and a dev run of the ac bench on the schematic
read 9.09 GHz at fast_cold against the 9 GHz limit (7.51 GHz at slow_hot).

The low side had 1.5 GHz of margin and the high side none, so the ladder's elements were scaled
down in frequency by 5% (tools/ladder_values.py --scale 1.14 instead of 1.2): C1 to C7 of
alnis_ladder and the self inductances of alnis_coil together, which keeps the impedance level.
The same dev run then read 7.09 to 8.64 GHz on the schematic, and the drawn ladder was redrawn
with the new capacitor sides (ladder ties note). The figures with the extracted blocks are in the
README's table.
