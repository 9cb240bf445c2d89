# The core of circuits/mondra.spice with a zero-volt ammeter in the supply of each block, for
# benches/blocks/power.sp. Written by make power into build/power; never a circuit of its own.
/^\* LO PATH$/i\
* SUPPLY AMMETERS\
Vdivider vdd vdd_divider 0\
Vbuffer vdd vdd_buffer 0\
Vdriver vdd vdd_driver 0\
Vsample vdd vdd_sample 0\
Vcell vdd vdd_cell 0\
Vbias vdd vdd_bias 0\

s/ vdd vss lo_divider$/ vdd_divider vss lo_divider/
s/ vdd vss lo_buffer$/ vdd_buffer vss lo_buffer/
s/ vdd vss lo_driver$/ vdd_driver vss lo_driver/
s/ vdd vss sample_clock$/ vdd_sample vss sample_clock/
s/ vdd vss cell_driver$/ vdd_cell vss cell_driver/
s/ vdd vss tail_bias$/ vdd_bias vss tail_bias/
