* output bank, four cascoded pmos outputs with 1x or 4x current
.subckt output_bank vdd vss vpm vpc range out1 out2 out3 out4
xdriver vdd vss range on on_n range_driver

* Slice a of each output is always on. Slices are repeated rather than given m=,
* because ngspice can drop m on a subcircuit instance.

* output 1
xs1a vdd vss vpm vpc vdd vss out1 output_slice
xs1b vdd vss vpm vpc on on_n out1 output_slice
xs1c vdd vss vpm vpc on on_n out1 output_slice
xs1d vdd vss vpm vpc on on_n out1 output_slice

* output 2
xs2a vdd vss vpm vpc vdd vss out2 output_slice
xs2b vdd vss vpm vpc on on_n out2 output_slice
xs2c vdd vss vpm vpc on on_n out2 output_slice
xs2d vdd vss vpm vpc on on_n out2 output_slice

* output 3
xs3a vdd vss vpm vpc vdd vss out3 output_slice
xs3b vdd vss vpm vpc on on_n out3 output_slice
xs3c vdd vss vpm vpc on on_n out3 output_slice
xs3d vdd vss vpm vpc on on_n out3 output_slice

* output 4
xs4a vdd vss vpm vpc vdd vss out4 output_slice
xs4b vdd vss vpm vpc on on_n out4 output_slice
xs4c vdd vss vpm vpc on on_n out4 output_slice
xs4d vdd vss vpm vpc on on_n out4 output_slice

.ends output_bank
