# The lane's channel without its delay line moved the transmitter's echo

**Seen.** With the channel's delay line (2555 ps) simply left out of the lane's
deck, the front end's pulse at the bank at tt differed from the pulse through the
whole channel by 0.12 mV, half a full-swing pulse, within ten UI of the main
cursor. Summed over the lane's bits at the model's sampling instants, the levels
moved by up to 0.24 mV.

**Cause.** The wave that the receiver's pads reflect travels back to the bench
transmitter, whose 150 fF pads send part of it forward again, and it reaches the
receiver 2 tau (82 UI) after its bit. Without the delay line the fitted part
carries no delay in either direction, so that echo arrived among the first
post-cursors.

**Fix.** Without its forward delay line the channel sends the wave back to the
transmitter through a delay of 2 tau (`channel.write_spice(path, delay=False)`).
The echo keeps its time, and the port-2 reflection becomes exact. The pulse then
differs by 0.067 mV and the lane's levels by at most 0.10 mV at tt (`make
channel_delay`). Against the line's exact response between reactive ends the deck
is now closer than with the delay line (`tests/test_channel.py`).
