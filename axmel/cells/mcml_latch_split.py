"""mcml_latch_split: MCML D latch with separate sample and hold tails"""

from axmel.cells import mcml_latch

NAME = "mcml_latch_split"
WIDTH = mcml_latch.WIDTH


def build(drawn=None):
    return mcml_latch.draw_latch(NAME)
