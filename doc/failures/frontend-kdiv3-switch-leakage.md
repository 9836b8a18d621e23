# Coarse gate switch leaking into kdiv3

## Seen
The loop bench at fast_hot gave compensation margins of 36.7 deg (fine, 1 nA), 6.8 deg (coarse, 100 pA) and 1.8 deg (coarse, 1 nA), while tt and slow_cold gave 59 deg or more. The operating point at fast_hot put kdiv3 at 1.71 V, with 0.3 pA in each of its diode units against the 650 pA that should flow, so the fine-range Ikrum/2 source was off and the pair sat 125 mV out of balance.

## Cause
The pass switch between kdiv3 and the gates of the coarse Ikrum/2 units (pmos, w=0.42 um, l=0.15 um) is off in the fine range with vdd on its far side. At 85 C and ff it leaked about 650 pA into kdiv3, the whole current of that diode. Its pull-up to vdd would leak the same way in the coarse range.

## Fix
Both switches are l=4 um. The operating point at fast_hot then puts 71 pA in each kdiv3 unit, the pair balances within 6 mV, and the loop bench at fast_hot gave 63.3 deg or more.
