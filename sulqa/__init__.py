"""Switched-unit layouts for Q-enhanced analog on SKY130."""
