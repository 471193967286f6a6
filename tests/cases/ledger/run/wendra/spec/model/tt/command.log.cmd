cd run/wendra/spec/model/tt && bash -e -o pipefail -c 'python3 -m wendra.model_bench'
