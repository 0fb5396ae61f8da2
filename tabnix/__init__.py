"""Tabnix measurements."""
