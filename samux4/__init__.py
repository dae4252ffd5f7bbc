"""samux4 measurement scripts and model."""
