"""Typed layout engine for IHP SG13G2: kit layers/rules, PCell placement, routing."""
