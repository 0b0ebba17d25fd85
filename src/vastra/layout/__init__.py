"""Layout generators drawn with klayout.db and the project's own primitives."""
