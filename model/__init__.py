"""dhotrio receiver model and measurement code."""
