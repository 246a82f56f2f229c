"""ngspice benches, written as Jinja2 templates."""
