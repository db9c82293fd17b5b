`values.csv` is in the format of signoff's spec/values.csv. Its supply current, conversion gain and IF bandwidth at tt are the extracted mixer's figures of the sign-off run on commit 2042a76, and the other rows come from `signoff sim signoff/mixer.toml conversion --corner tt` on commit 7b54893, which has the same design.
