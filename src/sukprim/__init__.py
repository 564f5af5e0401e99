"""SG13G2 analog primitives on the SG13_dev PCells."""
