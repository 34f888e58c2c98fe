"""AXMEL: MCML cells for IHP SG13G2"""


class InputError(Exception):
    """Input the build or a check can't use: the command line reports it in one line and exits with 2."""
