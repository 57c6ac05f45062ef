"""absent-clock: self-timed pipeline cells for IHP SG13G2."""
