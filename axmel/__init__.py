"""AXMEL: MCML cells for IHP SG13G2"""
