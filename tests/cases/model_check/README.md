`values.csv` is in the format of signoff's spec/values.csv. Its rows at tt are the extracted mixer's figures of the sign-off run on commit 5f21f1f.
