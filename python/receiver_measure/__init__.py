"""Figures of the receiver benches, computed from the vectors that each deck writes."""
