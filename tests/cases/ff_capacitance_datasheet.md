# sg13g2_dfrbp_1

## Corner tt

### Pins

Text.

### Capacitance per state

Text.

| pin | edge | condition | side state | mean at the mean slews | span over the measured points |
| --- | --- | --- | --- | --- | --- |
| D | rise | quiet | CLK=0.RESET_B=1.IQ=0 | 1.500 | 1.450 to 1.550 |
| D | fall | quiet | CLK=0.RESET_B=1.IQ=0 | 1.600 | 1.550 to 1.650 |
| D | rise | quiet | CLK=1.RESET_B=1.IQ=0 | 1.300 | 1.250 to 1.350 |
| D | fall | quiet | CLK=1.RESET_B=1.IQ=0 | 1.400 | 1.350 to 1.450 |
| CLK | rise | quiet | D=0.RESET_B=1.IQ=0 | 2.000 | 1.900 to 2.100 |

### Timing

## Corner ss

### Capacitance per state

| pin | edge | condition | side state | mean at the mean slews | span over the measured points |
| --- | --- | --- | --- | --- | --- |
| D | rise | quiet | CLK=0.RESET_B=1.IQ=0 | 1.700 | 1.650 to 1.750 |
