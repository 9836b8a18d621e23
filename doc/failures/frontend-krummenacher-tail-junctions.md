# Coarse tail units on the Krummenacher tail node

## Seen
With Ikrum raised to 134 pA in the fine range and 1.34 nA in the coarse range, the loop bench at tt gave a compensation margin of 59.0 deg at 100 pA and 53.3 deg at 1 nA in the fine range, below the rows' 55 deg. The fine-range loop gain lost phase from about 30 kHz, just above its crossover of 26 kHz.

## Cause
The nine coarse tail units were one device of w=9 um switched at its gate, so its drain junction and overlap sat on ikrum in both ranges. The pair's tail node is moved by picoamps, and the extra femtofarads put its pole close to the loop crossover.

## Fix
The coarse tail units are switched at their drain by one small switch (w=0.42 um, l=0.5 um), so only that switch's junction is on ikrum in the fine range. The same loop bench at tt gave 68.9 and 63.8 deg.
