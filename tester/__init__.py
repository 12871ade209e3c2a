"""Production test procedures for the cromdac stage."""
