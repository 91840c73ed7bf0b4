"""Characterisation of the cells on their extracted netlists, and the Liberty writer."""
