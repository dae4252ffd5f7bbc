"""samux4 measurement scripts."""
