"""GDS views drawn with klayout.db."""
