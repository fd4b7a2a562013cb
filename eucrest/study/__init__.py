"""Comparator study of the preamp candidates on both kits."""
