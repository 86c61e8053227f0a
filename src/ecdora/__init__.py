"""Ecdora: graded SKY130 standard-cell layout labs and their sign-off path."""
