"""Measurements and model of the una-bated macro."""
