# Pull-up sheet lost its internal net names

After the pull-up sheet was redrawn, its netlist named the nets between the sources and the switches `net1` to `net9` instead of `source_nout` to `source_nab3`. xschem takes a net's name only from a label or a port symbol, and the `lab` attribute on a wire is just its cache of that name. Each of these wires now carries a `lab_wire` label, and the netlist matches the earlier one device by device, net names included.
