"""`python -m witrack.characterise.liberty`: see witrack.characterise.liberty.characterise."""
from witrack import cli
from witrack.characterise.liberty.characterise import main

cli.run(main)
