# search_peak_low_crossing, attempt 2: Bank range cut to the spread, Lg 5.37 nH

Bank units from 11.2 to 10.8 um and Cf from 41.5 to 42.7 um, which leaves
1.9 % of tuning range spare at code 0 at ss_hot instead of 4.2 %, and 0.6 to
0.7 % at code 15 at the cold corners instead of 1.2 %, and cuts the step
between codes by about 7 %. Lg at 5.37 nH centres what is left. Over the
spread about nominal in steps of 0.01 at the four corners (AC design runs of
the extracted core with the capacitors resized in the netlist, not drawn)
the kept codes peak at 2.4005 to 2.4800 GHz, with no code out of band and no
margin at either edge. Not built alone; attempt 3 adds to it.
