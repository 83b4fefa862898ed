"""Hand analysis of the biquad: equations, device tables and budgets."""
