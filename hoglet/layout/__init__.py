"""Layout generator: every shape drawn with klayout.db, no kit PCell or macro."""
