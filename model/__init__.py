"""Statistical margin model of the bitcell."""
