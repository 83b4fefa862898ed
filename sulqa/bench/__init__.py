"""Benches of the biquad that run one circuit through libngspice and change its sources between analyses."""
