# Crowbar current in the output buffers

Driving ck and ck_out from two 2 um / 4 um inverters hung on ring nodes r0 and
r2 raised the supply current of band 1 at tt by about 0.1 mA. Those nodes
carry the band capacitors, and their slow edges kept both devices of the
larger inverters on for a large part of each period.

A 1 um / 2 um inverter now reads r0 and drives ck, and a 2 um / 4 um inverter
drives ck_out from ck. Both outputs keep sharp edges, the ring sees one small
gate, and the two buffers draw 0.054 mA at 800 MHz at tt.
