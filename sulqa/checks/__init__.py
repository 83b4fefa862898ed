"""Layout checks run on generated GDS."""
