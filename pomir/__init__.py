"""POMIR simulation scripts."""
