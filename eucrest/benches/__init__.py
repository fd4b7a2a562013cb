"""Post scripts of the sign-off benches."""
