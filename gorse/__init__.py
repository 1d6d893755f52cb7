"""gorse: radiation-hardened 3.3 V row cells for IHP SG13G2."""
