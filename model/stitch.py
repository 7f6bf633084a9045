"""The blocks' port admittances stitched together, kept to cross-check the model in named elements."""

import numpy as np

from .ldo import SOURCE_L, SOURCE_R, Network, tian

# core outputs, which enter as their measured ripple per volt of vin
CORE_LINES = ("vref", "nbias", "ncas", "ready")


class Stitched:
    """Every block's measured admittance matrix added on the nodes that the top level shares.

    Nothing is named or fitted: each entry is one complex value per frequency, a column on a core
    output is folded into the vin column times that output's ripple, and each block's rows are
    stamped whole, its supply row too.
    """

    def __init__(self, blocks, core, frequency, driver="wakrel_ea"):
        """`blocks` maps each cell to its ports and y[k, i, j]; `driver` is the cell whose gate the loop probe breaks."""
        self.blocks = blocks
        self.core = core
        self.driver = driver
        self.frequency = np.asarray(frequency, dtype=float)
        for cell, (ports, y) in blocks.items():
            if y.shape != (len(self.frequency), len(ports), len(ports)):
                raise ValueError(f"{cell}: the admittances do not match its ports and the sweep")
        self.nodes = list(dict.fromkeys(port for ports, _ in blocks.values() for port in ports
                                        if port not in ("vss", *CORE_LINES)))

    def network(self, k, gate_amplifier="gate", sources=()):
        """Node equations at frequency index k; the driver's gate port sits on `gate_amplifier`."""
        nodes = self.nodes + ([gate_amplifier] if gate_amplifier != "gate" else [])
        net = Network(nodes, sources)
        for cell, (ports, y) in self.blocks.items():
            rename = {"gate": gate_amplifier} if cell == self.driver else {}
            for i, row in enumerate(ports):
                if row in ("vss", *CORE_LINES):
                    continue
                for j, column in enumerate(ports):
                    if column == "vss":
                        continue
                    if column in CORE_LINES:
                        net.draw(rename.get(row, row), "vin", y[k, i, j] * self.core[column][k])
                    else:
                        net.draw(rename.get(row, row), rename.get(column, column), y[k, i, j])
        return net

    def rejection(self):
        """vout per volt at the input pin, at every frequency of the sweep."""
        result = []
        for k in range(len(self.frequency)):
            net = self.network(k, sources=["input"])
            net.voltage("input", "vin", 0, 1.0)
            result.append(net.solve()["vout"])
        return np.array(result)

    def loop_gain(self):
        """Loop gain by Tian's method, with the probe between the amplifier's gate and the pass gate."""
        result = []
        for k, frequency in enumerate(self.frequency):
            source = 1 / (SOURCE_R + 2j * np.pi * frequency * SOURCE_L)

            def build():
                net = self.network(k, "gate_amplifier", ["probe"])
                net.admittance("vin", 0, source)
                return net
            result.append(tian(build, "gate", "gate_amplifier"))
        return np.array(result)
