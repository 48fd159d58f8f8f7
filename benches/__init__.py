"""Command benches: scripts that signoff runs in place of a deck, importable for their tests."""
