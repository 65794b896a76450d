# Interleaver pin sides
# Pin sides of the interleaver (PH towards the units, TRIG and RUN from below).
set_io_pin_constraint -pin_names {ph[0] ph[1] ph[2] ph[3] ph[4] ph[5] ph[6] ph[7]} -region top:*
set_io_pin_constraint -pin_names {trig run} -region bottom:*
