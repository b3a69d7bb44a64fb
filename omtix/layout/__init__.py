"""Layout: the solution's grid objects as rectangles, and Magic views."""
