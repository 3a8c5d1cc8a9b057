"""snowfield-guard: upset-hardened standard cells for IHP SG13G2, drawn as KLayout PCells."""
