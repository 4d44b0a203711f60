"""Damage tests: mutate built cells, blocks and divider definitions; at least one of our checks must fail."""
