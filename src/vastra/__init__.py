"""Vastra: sizing, layout and sign-off of RF variable-gain stages."""
