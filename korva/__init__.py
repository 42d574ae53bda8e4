"""korva-bank measurement code: figures that the benches' post scripts print."""
