"""Block characterisation at one corner, one module a block group."""
