Comparator chatter through the swap mux
=======================================

With the level-shifter input devices enlarged to 800 um by 2 um, the channel's comparator
toggled every 3 to 5 ns while the supply settled (21 sel edges in the first 2.3 us of a 100 kHz
rectify run at typical, schematic), and runs stopped with "timestep too small". The same chatter, weaker,
is in the first channel: 7 edges in the zero_input run at typical, five of them during the
supply ramp.

The cause is the mux. When sel flips, the level shifter's input capacitance, charged to one
gain-stage output, is connected to the other. That charge sharing moves outp and outn toward
each other by the difference that the comparator has just seen. Once that capacitance exceeds
the capacitance of the op-amp outputs at the comparator's time scale, the difference reverses,
and a comparator on outp and outn flips back.

The comparator now takes the gain stage's inputs (inp, inn), which the mux cannot reach
(``spice/channel.spice``, ``benches/gain_loop.sp``). The same 100 kHz run shows a single edge
during start-up.
