* gwasd2_chopper: cross-coupled quad of transmission gates, a to c and b to d when direct, a to d and b to c when crossed
* each position is four unit switches as repeated instances: one unit is 5.1 kohm at ss_cold, and an input
* position in series with OTA1's 1.2 pF of gate makes a pole inside its loop, which four units put near 100 MHz
.subckt gwasd2_chopper a b c d dir dirb crs crsb vdd vss

* direct positions
xac0 a c dir dirb vdd vss gwasd2_switch
xac1 a c dir dirb vdd vss gwasd2_switch
xac2 a c dir dirb vdd vss gwasd2_switch
xac3 a c dir dirb vdd vss gwasd2_switch
xbd0 b d dir dirb vdd vss gwasd2_switch
xbd1 b d dir dirb vdd vss gwasd2_switch
xbd2 b d dir dirb vdd vss gwasd2_switch
xbd3 b d dir dirb vdd vss gwasd2_switch

* crossed positions
xad0 a d crs crsb vdd vss gwasd2_switch
xad1 a d crs crsb vdd vss gwasd2_switch
xad2 a d crs crsb vdd vss gwasd2_switch
xad3 a d crs crsb vdd vss gwasd2_switch
xbc0 b c crs crsb vdd vss gwasd2_switch
xbc1 b c crs crsb vdd vss gwasd2_switch
xbc2 b c crs crsb vdd vss gwasd2_switch
xbc3 b c crs crsb vdd vss gwasd2_switch

.ends gwasd2_chopper
