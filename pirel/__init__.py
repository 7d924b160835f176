"""Models and checks for the Pirel pH-to-digital converter."""
