"""OBT standard cells for IHP SG13G2 on a 5.04 um row."""
