"""FUKAL bench and model helpers."""
