* RF input pad with the kit's 2 kV ESD diodes

.subckt rf_pad pad vdd vss
* The kit's bondpad model is empty. An 80 um square TopMetal2 pad over the
* substrate takes 3.23 aF/um2 and 31.2 aF/um of edge in the kit's Magic
* extraction figures, 20.7 + 10.0 fF.
xcpad pad vss cparasitic c=31f
xesd_low vdd pad vss diodevss_2kv
xesd_high vdd pad vss diodevdd_2kv
.ends rf_pad
