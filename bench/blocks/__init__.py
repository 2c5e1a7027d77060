"""Block characterisation shared by the benches."""
