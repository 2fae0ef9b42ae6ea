import numpy as np

from thirlo import measure

VDD = 1.2


def ring_from_phase(phase):
    """Seven nodes with finite edges, each a clipped triangle around its crossings, for a phase in levels."""
    nodes = []
    for i in range(measure.STAGES):
        rising = i if i % 2 == 0 else i + measure.STAGES
        position = np.mod(phase - rising + 3.5, measure.LEVELS)
        shape = np.clip(np.minimum(position, measure.STAGES * 2 - position) - 3.5 + 0.5, 0.0, 1.0)
        nodes.append(VDD * shape)
    return np.array(nodes)
