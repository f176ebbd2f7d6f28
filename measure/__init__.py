"""Cell margin measurements for the cam16x16 benches."""
