# Datasheet stand-ins

These files are test inputs for tests/test_datasheet.py and hold no results. The folder signoff/ mimics what `signoff run` leaves in build/signoff, with the layout of an earlier run of the extracted core and made-up values for the model rows, the model bench's logs, the rows that the project adds and the driver, top-cell and lockout configurations. The CSV files in results/ and the PNG files in plots/ are made up in the formats that the sweeps write.
