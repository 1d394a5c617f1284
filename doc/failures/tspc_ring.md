# TSPC stages toggled under a still clock

In the dead-tank runs div8 still toggled. With the clock still, the TSPC dynamic nodes leaked to a middle level, and a TSPC stage clocked from a middle level runs as a three-stage ring.

Each TSPC stage now has five weak keepers that hold its dynamic nodes.
