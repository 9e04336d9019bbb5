# Follower replica well on its own net

In the first hand-drawn bias schematic, the netlist put the well of the follower replica MPf on a net of its own, apart from its source.

Cause: the well was tied by a net label on the bulk pin, while the source net carried no label, so xschem named the source net net1 and the label made a second net.

Fix: the well is wired to the source net, and that net is named by a label on the wire. The netlist comparison with the first cut caught the difference.
